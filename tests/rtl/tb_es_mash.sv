// MASH 1-1-1 testbench

`timescale 1ns / 1ps

module tb_es_mash;

    localparam int  FRAC_BITS = 24;
    localparam longint MODULUS = 64'd1 << FRAC_BITS;
    localparam int  WINDOW = 4096;
    localparam real PERIOD = 4.0;

    logic              fdiv = 1'b0;
    logic              rst_fb = 1'b0;
    logic [4:0]        nint_fb = 5'd20;
    logic [23:0]       nfrac_fb = '0;
    logic signed [3:0] y_fb;
    logic [4:0]        p_fb;

    int passed = 0;
    int failed = 0;
    int reset_unknowns = 0;

    es_mash dut (
        .fdiv    (fdiv),
        .rst_fb  (rst_fb),
        .nint_fb (nint_fb),
        .nfrac_fb(nfrac_fb),
        .y_fb    (y_fb),
        .p_fb    (p_fb)
    );

    // Textbook MASH 1-1-1 (each stage adds the previous stage's new sum)
    longint ref_acc1, ref_acc2, ref_acc3;
    int     ref_c2_prev, ref_c3_prev, ref_c3_prev2;
    int     ref_y, ref_y_dly1, ref_y_dly2;

    task ref_clear();
        ref_acc1 = 0;
        ref_acc2 = 0;
        ref_acc3 = 0;
        ref_c2_prev = 0;
        ref_c3_prev = 0;
        ref_c3_prev2 = 0;
        ref_y = 0;
        ref_y_dly1 = 0;
        ref_y_dly2 = 0;
    endtask

    task ref_step(input longint x);
        int c1, c2, c3;
        ref_y_dly2 = ref_y_dly1;
        ref_y_dly1 = ref_y;
        ref_acc1 = ref_acc1 + x;
        c1 = int'(ref_acc1 / MODULUS);
        ref_acc1 = ref_acc1 % MODULUS;
        ref_acc2 = ref_acc2 + ref_acc1;
        c2 = int'(ref_acc2 / MODULUS);
        ref_acc2 = ref_acc2 % MODULUS;
        ref_acc3 = ref_acc3 + ref_acc2;
        c3 = int'(ref_acc3 / MODULUS);
        ref_acc3 = ref_acc3 % MODULUS;
        ref_y = c1 + c2 - ref_c2_prev + c3 - 2 * ref_c3_prev + ref_c3_prev2;
        ref_c2_prev = c2;
        ref_c3_prev2 = ref_c3_prev;
        ref_c3_prev = c3;
    endtask

    task report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    // Hold the clock low, pulse the reset and check the outputs at once
    bit reset_ok;

    task apply_reset();
        fdiv = 1'b0;
        #(PERIOD / 2);
        rst_fb = 1'b1;
        #(PERIOD / 4);
        reset_ok = !($isunknown(y_fb) || $isunknown(p_fb)) && p_fb == 5'd20 && y_fb == 0;
        if ($isunknown(y_fb) || $isunknown(p_fb))
            reset_unknowns++;
        #(PERIOD / 4);
        rst_fb = 1'b0;
        #(PERIOD / 2);
    endtask

    task clock_edge();
        fdiv = 1'b1;
        #(PERIOD / 2);
        fdiv = 1'b0;
        #(PERIOD / 2);
    endtask

    // Run from reset and compare every cycle with the textbook model
    // The pipelined modulator's y lags the textbook output by two cycles. nfrac moves by
    // step a cycle, a quarter period after each falling edge.
    longint sum_y;
    bit     case_ok;

    task run_case(input string name, input int nint, input longint nfrac, input longint step,
                  input int cycles);
        int y_min, y_max, mismatches, range_errors;
        longint nfrac_now;
        nfrac_now = nfrac;
        nint_fb = 5'(nint);
        nfrac_fb = 24'(nfrac_now);
        ref_clear();
        apply_reset();
        sum_y = 0;
        y_min = 99;
        y_max = -99;
        mismatches = 0;
        range_errors = 0;
        for (int n = 0; n < cycles + 2; n++) begin
            ref_step(nfrac_now);
            fdiv = 1'b1;
            #(PERIOD / 2);
            fdiv = 1'b0;
            #(PERIOD / 4);
            if ($isunknown(y_fb) || $isunknown(p_fb)) begin
                reset_unknowns++;
                mismatches++;
            end
            if (int'(y_fb) != ref_y_dly2)
                mismatches++;
            if (int'(p_fb) != nint + int'(y_fb))
                mismatches++;
            if (y_fb < -3 || y_fb > 4 || p_fb < 14 || p_fb > 28)
                range_errors++;
            if (n >= 2) begin
                sum_y += y_fb;
                if (y_fb < y_min) y_min = y_fb;
                if (y_fb > y_max) y_max = y_fb;
            end
            nfrac_now = nfrac_now + step;
            if (nfrac_now < 0) nfrac_now = 0;
            if (nfrac_now >= MODULUS) nfrac_now = MODULUS - 1;
            nfrac_fb = 24'(nfrac_now);
            #(PERIOD / 4);
        end
        case_ok = reset_ok && mismatches == 0 && range_errors == 0;
        report(name, case_ok, $sformatf("nint=%0d nfrac=%0d step=%0d y in [%0d,%0d] sum=%0d mismatches=%0d range_errors=%0d",
                                        nint, nfrac, step, y_min, y_max, sum_y, mismatches, range_errors));
    endtask

    initial begin
        longint fracs[4];
        string  frac_names[4];
        real    mean, target;

        fracs = '{0, MODULUS / 3, MODULUS / 2, (MODULUS * 95) / 100};
        frac_names = '{"0", "1/3", "1/2", "0.95"};

        // Check the reset values with the clock stopped
        $display("reset with fdiv stopped");
        apply_reset();
        report("reset_values", reset_ok, $sformatf("y=%0d p=%0d", y_fb, p_fb));

        // Check integer ratios: p must equal nint every cycle
        for (int nint = 17; nint <= 22; nint++) begin
            $display("integer nint=%0d", nint);
            run_case($sformatf("integer_%0d", nint), nint, 0, 0, 256);
        end

        // Check the mean over the 4096 cycles after reset for each fraction and nint
        for (int k = 0; k < 4; k++) begin
            for (int nint = 17; nint <= 22; nint++) begin
                $display("fraction %s nint=%0d", frac_names[k], nint);
                run_case($sformatf("trace_%s_%0d", frac_names[k], nint), nint, fracs[k], 0, WINDOW);
                mean = real'(sum_y) / WINDOW;
                target = real'(fracs[k]) / real'(MODULUS);
                report($sformatf("mean_%s_%0d", frac_names[k], nint),
                       mean - target <= 1.0 / WINDOW && target - mean <= 1.0 / WINDOW,
                       $sformatf("mean=%.6f target=%.6f", mean, target));
            end
        end

        // Check exact answers that catch a swapped sign or a factor of 2
        run_case("trace_quarter", 20, MODULUS / 4, 0, WINDOW);
        report("mean_quarter_exact", sum_y == WINDOW / 4, $sformatf("sum=%0d expected %0d", sum_y, WINDOW / 4));
        run_case("trace_half", 19, MODULUS / 2, 0, WINDOW);
        report("mean_half_exact", sum_y == WINDOW / 2, $sformatf("sum=%0d expected %0d", sum_y, WINDOW / 2));

        // Follow a down-spread ramp at the steepest step (0.5 % of N = 22 over 4096 cycles)
        $display("ramp of nfrac");
        run_case("trace_ramp_down", 21, MODULUS - 1, -450, WINDOW);
        run_case("trace_ramp_up", 17, 0, 450, WINDOW);

        // Check that nint reaches p on the next edge and that a late reset acts at once
        $display("nint step and reset while running");
        run_case("trace_before_step", 18, MODULUS / 3, 0, 64);
        #(PERIOD / 4);
        nint_fb = 5'd21;
        #(PERIOD / 4);
        clock_edge();
        report("nint_step", !$isunknown(p_fb) && int'(p_fb) == 21 + int'(y_fb),
               $sformatf("p=%0d y=%0d", p_fb, y_fb));
        #(PERIOD / 4);
        rst_fb = 1'b1;
        #(PERIOD / 8);
        report("reset_while_running", !($isunknown(y_fb) || $isunknown(p_fb)) && p_fb == 5'd20 && y_fb == 0,
               $sformatf("p=%0d y=%0d", p_fb, y_fb));
        if ($isunknown(y_fb) || $isunknown(p_fb))
            reset_unknowns++;
        rst_fb = 1'b0;

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || reset_unknowns != 0)
            $fatal(1, "es_mash testbench failed");
        $finish;
    end

endmodule
