// Model bench: a sine or a slow ramp into the model, one line a cycle into a record
`timescale 1ns/1ps
module model_tb;
    logic clk = 1'b0;
    logic [4:0] trim = 5'd16;
    logic cal = 1'b0;
    logic dout;

    jarrah_loop_model model (.clk(clk), .trim(trim), .cal(cal), .dout(dout));

    real period_ns = 195.3125;
    real amplitude = 0.45;
    real dc = 0.0;
    real pi = 3.14159265358979;
    integer samples = 65536;
    integer settle = 512;
    integer tone_bin = 53;
    integer ramp = 0;
    integer code = 16;
    integer calibrate = 0;
    integer record;
    string path = "model.txt";

    always #(period_ns / 2.0) clk = ~clk;

    initial begin
        if ($value$plusargs("amplitude=%f", amplitude)) ;
        if ($value$plusargs("dc=%f", dc)) ;
        if ($value$plusargs("samples=%d", samples)) ;
        if ($value$plusargs("settle=%d", settle)) ;
        if ($value$plusargs("tone_bin=%d", tone_bin)) ;
        if ($value$plusargs("ramp=%d", ramp)) ;
        if ($value$plusargs("code=%d", code)) ;
        if ($value$plusargs("record=%s", path)) ;
        if ($value$plusargs("cal=%d", calibrate)) ;
        trim = code[4:0];

        // parameters as the model took them, for the caller to check
        #0.001;
        $display("parameter vin = %g", model.vin);
        $display("parameter vref = %g", model.vref);
        $display("parameter a1 = %g", model.a1);
        $display("parameter b1 = %g", model.b1);
        $display("parameter leak1 = %g", model.leak1);
        $display("parameter curve_x2 = %g", model.curve_x2);
        $display("parameter curve_x3 = %g", model.curve_x3);
        $display("parameter curve_u2 = %g", model.curve_u2);
        $display("parameter curve_u3 = %g", model.curve_u3);
        $display("parameter curve_ux = %g", model.curve_ux);
        $display("parameter curve_vx = %g", model.curve_vx);
        $display("parameter c1 = %g", model.c1);
        $display("parameter a2 = %g", model.a2);
        $display("parameter leak2 = %g", model.leak2);
        $display("parameter v16 = %g", model.v16);
        $display("parameter step0 = %g", model.step0);
        $display("parameter step1 = %g", model.step1);
        $display("parameter step2 = %g", model.step2);
        $display("parameter step3 = %g", model.step3);
        $display("parameter step4 = %g", model.step4);
        $display("parameter noise_rms = %g", model.noise_rms);
        $display("parameter seed = %0d", model.seed);
        $display("parameter clip = %0d", model.clip);
        $display("parameter clip1_v = %g", model.clip1_v);
        $display("parameter clip2_v = %g", model.clip2_v);
        $display("parameter clk_to_dout_ns = %g", model.clk_to_dout_ns);
        $display("parameter clk_to_dout_tau_ns = %g", model.clk_to_dout_tau_ns);
        $display("parameter x1 = %g", model.x1);
        $display("parameter x2 = %g", model.x2);
        $display("parameter amplitude = %g", amplitude);
        $display("parameter dc = %g", dc);
        $display("parameter samples = %0d", samples);
        $display("parameter settle = %0d", settle);
        $display("parameter tone_bin = %0d", tone_bin);
        $display("parameter ramp = %0d", ramp);
        $display("parameter code = %0d", code);
        $display("parameter cal = %0d", calibrate);
        cal = (calibrate != 0);
        record = $fopen(path, "w");
        if (record == 0) begin
            $display("error: cannot write %s", path);
            $finish;
        end

        // The input of cycle n is set in its phase 1, before the model samples it.
        // A ramp runs from 0 to full scale and records the input and x2 at each
        // decision; a sine records dout, read on the falling edge.
        for (int n = -settle; n < samples; n++) begin
            @(posedge clk);
            if (n >= 0 && ramp != 0)
                $fdisplay(record, "%.6e %.6e", model.vin, model.x2);
            #1;
            if (ramp != 0)
                model.vin = (n < 0) ? 0.0 : model.vref * n / samples;
            else
                model.vin = dc + amplitude * $sin(2.0 * pi * tone_bin * (n + settle) / samples);
            @(negedge clk);
            if (n >= 0 && ramp == 0)
                $fdisplay(record, "%0d", dout ? 1 : -1);
        end
        $fclose(record);
        $finish;
    end
endmodule
