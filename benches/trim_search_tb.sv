`timescale 1ns/1ps
// Start-up search of one trim sample: startup_cal around the model with the sample's
// offset and steps, given as plusargs to the model
module trim_search_tb;
    localparam real PERIOD_NS = 195.3125;
    // 2 synchroniser edges, 64 settling cycles, 5 bits of 32 + 1024 cycles, and spare
    localparam int LIMIT_CYCLES = 2 + 64 + 5 * 1056 + 64;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic dout;
    logic [4:0] trim;
    logic cal;
    logic done;

    startup_cal dut (.clk(clk), .rst_n(rst_n), .dout(dout), .trim(trim), .cal(cal), .done(done));
    jarrah_loop_model model (.clk(clk), .trim(trim), .cal(cal), .dout(dout));

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        #(2.2 * PERIOD_NS);
        rst_n = 1'b1;
        for (int n = 0; n < LIMIT_CYCLES && done !== 1'b1; n++) @(negedge clk);
        if (done !== 1'b1) begin
            $display("error: done not asserted after %0d cycles", LIMIT_CYCLES);
            $finish;
        end
        if ($isunknown(trim)) begin
            $display("error: trim is unknown at done");
            $finish;
        end
        $display("v16_mv = %.6f", 1e3 * model.v16);
        $display("step0_mv = %.6f", 1e3 * model.step0);
        $display("step1_mv = %.6f", 1e3 * model.step1);
        $display("step2_mv = %.6f", 1e3 * model.step2);
        $display("step3_mv = %.6f", 1e3 * model.step3);
        $display("step4_mv = %.6f", 1e3 * model.step4);
        $display("code = %0d", trim);
        $display("model_residual_mv = %.6f", 1e3 * model.trim_offset(trim));
        $display("search complete");
        $finish;
    end
endmodule
