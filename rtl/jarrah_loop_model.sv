// Timed real-number model of the jarrah-loop modulator. On each rising clk edge the
// comparator takes the sign of x2, and dout follows after a delay that grows as |x2|
// shrinks. On the falling edge, as phase 2 begins, both integrators take one step with
// the sampled input, offset and trim, a noise sample and the leakage of their OTAs, the
// first along a polynomial fitted to integrator1 on transistors, and both clip at the
// OTA swing.
`timescale 1ns/1ps
module jarrah_loop_model (
    input  logic       clk,
    input  logic [4:0] trim,
    input  logic       cal,
    output logic       dout
);

    // input and reference, differential volts
    real vin = 0.0;
    real vref = 0.9;

    // first integrator: input and DAC charge per cycle over Ci1, leakage, and the
    // curve terms fitted to integrator1 on transistors, in x1 (x1^2, x1^3), in the
    // input (u^2, u^3) and across (u x1, v x1)
    real a1 = 20.0 / 106.0;
    real b1 = 20.0 / 106.0;
    real leak1 = 0.0;
    real curve_x2 = 0.0;
    real curve_x3 = 0.0;
    real curve_u2 = 0.0;
    real curve_u3 = 0.0;
    real curve_ux = 0.0;
    real curve_vx = 0.0;

    // second integrator
    real c1 = 9.0 / 24.0;
    real a2 = 4.0 / 24.0;
    real leak2 = 0.0;

    // offset at code 16 (with its half step) and trim steps, input-referred volts
    real v16 = 0.5e-3;
    real step0 = 1.0e-3;
    real step1 = 2.0e-3;
    real step2 = 4.0e-3;
    real step3 = 8.0e-3;
    real step4 = 16.0e-3;

    // input-referred noise per cycle (V rms), OTA swing (differential V), comparator
    real noise_rms = 0.0;
    integer seed = 1;
    integer clip = 1;
    real clip1_v = 0.814;
    real clip2_v = 0.814;
    real clk_to_dout_ns = 5.0;
    real clk_to_dout_tau_ns = 0.0;

    // states, differential volts, and the decision as +1/-1
    real x1 = 0.0;
    real x2 = 0.0;
    real v = -1.0;
    real u = 0.0;
    integer cycles = 0;

    initial begin
        dout = 1'b0;
        if ($value$plusargs("vin=%f", vin)) ;
        if ($value$plusargs("vref=%f", vref)) ;
        if ($value$plusargs("a1=%f", a1)) ;
        if ($value$plusargs("b1=%f", b1)) ;
        if ($value$plusargs("leak1=%f", leak1)) ;
        if ($value$plusargs("curve_x2=%f", curve_x2)) ;
        if ($value$plusargs("curve_x3=%f", curve_x3)) ;
        if ($value$plusargs("curve_u2=%f", curve_u2)) ;
        if ($value$plusargs("curve_u3=%f", curve_u3)) ;
        if ($value$plusargs("curve_ux=%f", curve_ux)) ;
        if ($value$plusargs("curve_vx=%f", curve_vx)) ;
        if ($value$plusargs("c1=%f", c1)) ;
        if ($value$plusargs("a2=%f", a2)) ;
        if ($value$plusargs("leak2=%f", leak2)) ;
        if ($value$plusargs("v16=%f", v16)) ;
        if ($value$plusargs("step0=%f", step0)) ;
        if ($value$plusargs("step1=%f", step1)) ;
        if ($value$plusargs("step2=%f", step2)) ;
        if ($value$plusargs("step3=%f", step3)) ;
        if ($value$plusargs("step4=%f", step4)) ;
        if ($value$plusargs("noise_rms=%f", noise_rms)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("clip=%d", clip)) ;
        if ($value$plusargs("clip1_v=%f", clip1_v)) ;
        if ($value$plusargs("clip2_v=%f", clip2_v)) ;
        if ($value$plusargs("clk_to_dout_ns=%f", clk_to_dout_ns)) ;
        if ($value$plusargs("clk_to_dout_tau_ns=%f", clk_to_dout_tau_ns)) ;
        if ($value$plusargs("x1=%f", x1)) ;
        if ($value$plusargs("x2=%f", x2)) ;
    end

    // Trim relative to code 16, whose half step v16 already holds
    function automatic real trim_offset(input logic [4:0] code);
        logic [4:0] mid;
        real steps [5];
        mid = 5'd16;
        steps = '{step0, step1, step2, step3, step4};
        trim_offset = v16;
        for (int b = 0; b < 5; b++)
            trim_offset += (real'(code[b]) - real'(mid[b])) * steps[b];
    endfunction

    function automatic real limit(input real x, input real bound);
        if (clip == 0) return x;
        if (x > bound) return bound;
        if (x < -bound) return -bound;
        return x;
    endfunction

    // Gaussian sample, 1e-6 resolution
    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // decision; the comparator regenerates longer from a small x2
    always @(posedge clk) begin
        real level;
        v = (x2 > 0.0) ? 1.0 : -1.0;
        level = (x2 > 0.0) ? x2 : -x2;
        if (level < 1.0e-6) level = 1.0e-6;
        dout <= #(clk_to_dout_ns + clk_to_dout_tau_ns * $ln(1.0 / level)) (v > 0.0);
    end

    // phase 2
    always @(negedge clk) begin
        real x1_next;
        real x2_next;
        u = (cal ? 0.0 : vin) + trim_offset(trim) + noise_rms * gaussian();
        x1_next = (1.0 - leak1) * x1 + curve_x2 * x1 * x1 + curve_x3 * x1 * x1 * x1
                  + a1 * u + curve_u2 * u * u + curve_u3 * u * u * u
                  - b1 * v * vref
                  + curve_ux * u * x1 + curve_vx * v * x1;
        x2_next = (1.0 - leak2) * x2 + c1 * x1 - a2 * v * vref;
        x1 = limit(x1_next, clip1_v);
        x2 = limit(x2_next, clip2_v);
        cycles = cycles + 1;
    end

endmodule
