// One decision of the model from a given x2, and the time from the clock edge to dout
`timescale 1ns/1ps
module dout_delay_tb;
    logic clk = 1'b0;
    logic dout;

    jarrah_loop_model model (.clk(clk), .trim(5'd16), .cal(1'b0), .dout(dout));

    initial begin
        #10 clk = 1'b1;
        fork
            begin
                @(posedge dout);
                $display("delay_ns = %.4f", $realtime - 10.0);
            end
            #100 $display("delay_ns = none");
        join_any
        $finish;
    end
endmodule
