`timescale 1ns/1ps
// Self-checking bench of startup_cal around the loop model, with its reset test
module logic_tb;
    localparam real PERIOD_NS = 195.3125;
    localparam int SYNC_EDGES = 2;
    localparam int FIRST_SET_EDGE = SYNC_EDGES + 64;
    localparam int BIT_EDGES = 32 + 1024;
    localparam int DONE_EDGE = FIRST_SET_EDGE + 5 * BIT_EDGES;
    localparam int AFTER_DONE_EDGES = 256;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic dout;
    logic [4:0] trim;
    logic cal;
    logic done;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer cases = 0;

    startup_cal dut (.clk(clk), .rst_n(rst_n), .dout(dout), .trim(trim), .cal(cal), .done(done));
    jarrah_loop_model model (.clk(clk), .trim(trim), .cal(cal), .dout(dout));

    always #(PERIOD_NS / 2) clk = ~clk;

    // offset of code k with the trim written relative to code 16
    real steps [5];

    function automatic real residual(input real v16, input int code);
        residual = v16;
        for (int b = 0; b < 5; b++)
            residual += (real'((code >> b) & 1) - (b == 4 ? 1.0 : 0.0)) * steps[b];
    endfunction

    // the code that a perfect sign decision gives
    function automatic int best_code(input real v16);
        best_code = 0;
        for (int b = 4; b >= 0; b--) begin
            best_code |= 1 << b;
            if (residual(v16, best_code) > 0.0) best_code &= ~(1 << b);
        end
    endfunction

    // every output bit that is x or z
    task automatic count_unknown();
        logic [6:0] outputs;
        outputs = {trim, cal, done};
        foreach (outputs[b]) if ($isunknown(outputs[b])) unknown_outputs++;
    endtask

    task automatic check_reset_outputs(inout bit broken);
        count_unknown();
        if (trim !== 5'd16 || cal !== 1'b1 || done !== 1'b0) broken = 1;
    endtask

    // reset held over some rising edges; the outputs must reach their reset values at once
    task automatic hold_reset(input int edges, inout bit broken);
        rst_n = 1'b0;
        #1;
        check_reset_outputs(broken);
        repeat (edges) begin
            @(posedge clk);
            check_reset_outputs(broken);
        end
        #(PERIOD_NS / 5);
        rst_n = 1'b1;
    endtask

    // reset asserted between edges
    task automatic apply_reset(output bit broken);
        broken = 0;
        @(posedge clk);
        #(PERIOD_NS / 5);
        hold_reset(4, broken);
    endtask

    // From the release of reset: counts falling edges and checks the outputs half a cycle
    // after each. trim may change only at the edge that sets a bit, where the bit above
    // may be cleared, and at the done edge, where bit 0 may be cleared.
    task automatic run_sequence(input int reset_edge, output int final_code, output bit broken);
        logic [4:0] previous;
        logic [4:0] allowed;
        int edge_count;
        int bit_set;
        broken = 0;
        previous = 5'd16;
        edge_count = 0;
        forever begin
            @(negedge clk);
            edge_count++;
            if (edge_count == reset_edge) return;
            #(PERIOD_NS / 2 - 1);
            count_unknown();
            if (edge_count < DONE_EDGE ? cal !== 1'b1 || done !== 1'b0 : cal !== 1'b0 || done !== 1'b1) begin
                if (!broken) $display("  cal %b done %b at edge %0d", cal, done, edge_count);
                broken = 1;
            end
            if (edge_count >= FIRST_SET_EDGE && edge_count < DONE_EDGE
                    && (edge_count - FIRST_SET_EDGE) % BIT_EDGES == 0) begin
                bit_set = 4 - (edge_count - FIRST_SET_EDGE) / BIT_EDGES;
                allowed = (previous >> (bit_set + 1)) << (bit_set + 1) | 5'(1 << bit_set);
                if (trim !== allowed && (bit_set == 4 || trim !== (allowed & ~5'(1 << (bit_set + 1))))) begin
                    if (!broken) $display("  trim %b after %b at edge %0d", trim, previous, edge_count);
                    broken = 1;
                end
            end else if (edge_count == DONE_EDGE) begin
                if (trim !== previous && trim !== (previous & 5'b11110)) begin
                    if (!broken) $display("  trim %b after %b at done", trim, previous);
                    broken = 1;
                end
            end else if (trim !== previous) begin
                if (!broken) $display("  trim %b after %b at edge %0d", trim, previous, edge_count);
                broken = 1;
            end
            previous = trim;
            if (edge_count == DONE_EDGE + AFTER_DONE_EDGES) break;
        end
        final_code = trim;
    endtask

    // One search from reset. exact = 1 asks for the best code itself (design review T8).
    task automatic run_case(input string name, input real v16,
                            input bit exact = 0, input int reset_edge = 0,
                            input real clk_to_dout_ns = 10.0);
        int best;
        int final_code;
        bit reset_broken;
        bit broken;
        bit failed;
        string verdict;
        cases++;
        model.v16 = v16;
        model.step0 = steps[0];
        model.step1 = steps[1];
        model.step2 = steps[2];
        model.step3 = steps[3];
        model.step4 = steps[4];
        model.vin = 0.3;
        model.clk_to_dout_ns = clk_to_dout_ns;
        best = best_code(v16);

        apply_reset(reset_broken);
        broken = reset_broken;
        if (reset_edge > 0) begin
            // reset again in the middle of the search, then search from the start
            run_sequence(reset_edge, final_code, failed);
            broken |= failed;
            #(PERIOD_NS / 3);
            hold_reset(3, broken);
        end
        run_sequence(0, final_code, failed);
        broken |= failed;

        failed = broken || (exact ? final_code != best : final_code > best + 1 || final_code < best - 1);
        verdict = broken ? "sequence broken, fail" : failed ? "fail" : "pass";
        if (failed) failures++;
        $display("case %s: v16 %.3f mV, best %0d (%.3f mV), final %0d (%.3f mV), %s", name,
                 1e3 * v16, best, 1e3 * residual(v16, best), final_code,
                 1e3 * residual(v16, final_code), verdict);
    endtask

    task automatic use_steps(input real step0, step1, step2, step3, step4);
        steps[0] = step0;
        steps[1] = step1;
        steps[2] = step2;
        steps[3] = step3;
        steps[4] = step4;
    endtask

    real near_threshold [10] = '{3.1e-3, 2.9e-3, 3.03e-3, 2.97e-3, 3.3e-3, 2.7e-3, 0.02e-3,
                                 -0.02e-3, -7.05e-3, -6.95e-3};
    real unequal_offsets [5] = '{-12.35e-3, -4.1e-3, 0.35e-3, 5.55e-3, 11.7e-3};

    initial begin
        model.seed = 1;

        // power-up: outputs unknown until reset is first asserted
        #(3 * PERIOD_NS);

        // across and beyond the trim range
        use_steps(1e-3, 2e-3, 4e-3, 8e-3, 16e-3);
        for (int i = 0; i < 32; i++) run_case("range", -20.15e-3 + 1.3e-3 * i);

        // a fraction of a step from a decision threshold
        foreach (near_threshold[i]) run_case("threshold", near_threshold[i]);

        // unequal steps: as measured on the extraction, cap low, and a short bit 4
        use_steps(1.160e-3, 2.629e-3, 3.992e-3, 7.862e-3, 15.796e-3);
        foreach (unequal_offsets[i]) run_case("measured_steps", unequal_offsets[i]);
        use_steps(0.87e-3, 1.80e-3, 3.30e-3, 7.20e-3, 14.60e-3);
        foreach (unequal_offsets[i]) run_case("cap_low_steps", unequal_offsets[i]);
        use_steps(1.14e-3, 2.40e-3, 4.70e-3, 9.30e-3, 16.80e-3);
        foreach (unequal_offsets[i]) run_case("short_msb_steps", unequal_offsets[i]);

        // design review T8 and its mirrors, which must end at the best code itself
        use_steps(1.14e-3, 2.28e-3, 4.56e-3, 9.12e-3, 18.24e-3);
        run_case("t8", 0.67e-3, 1);
        run_case("t8_mirror", -0.47e-3, 1);
        run_case("t8_mirror_low", -1.61e-3, 1);

        // the slowest dout, and a reset during the bit 2 count
        run_case("late_dout", -5.4e-3, 0, 0, 20.0);
        use_steps(1e-3, 2e-3, 4e-3, 8e-3, 16e-3);
        run_case("reset_mid_search", 6.3e-3, 0, FIRST_SET_EDGE + 2 * BIT_EDGES + 500);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("logic bench complete");
        $finish;
    end
endmodule
