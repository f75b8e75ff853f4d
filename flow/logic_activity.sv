// MASH switching activity stimulus

`timescale 1ps / 1ps

module logic_activity;

    int unsigned period_ps = 4000;
    int unsigned cycles = 4096;
    int unsigned nint = 20;
    int unsigned nfrac = 0;
    real         activity = 0.0;
    string       vcd_file = "activity.vcd";

    logic              fdiv = 1'b0;
    logic              rst_fb = 1'b1;
    logic [4:0]        nint_fb;
    logic [23:0]       nfrac_fb;
    logic signed [3:0] y_fb;
    logic [4:0]        p_fb;

    es_mash dut (
        .fdiv    (fdiv),
        .rst_fb  (rst_fb),
        .nint_fb (nint_fb),
        .nfrac_fb(nfrac_fb),
        .y_fb    (y_fb),
        .p_fb    (p_fb)
    );

    initial begin
        int seed;
        int unsigned threshold;
        void'($value$plusargs("period_ps=%d", period_ps));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("nfrac=%d", nfrac));
        void'($value$plusargs("activity=%f", activity));
        void'($value$plusargs("vcd=%s", vcd_file));
        seed = 1;
        threshold = $rtoi(activity * 1.0e6);
        nint_fb = 5'(nint);
        nfrac_fb = 24'(nfrac);

        // Release reset between edges and settle for 64 cycles before recording
        #(period_ps / 4);
        rst_fb = 1'b0;
        repeat (64) begin
            #(period_ps / 4) fdiv = 1'b1;
            #(period_ps / 2) fdiv = 1'b0;
            #(period_ps / 4);
        end

        // Record every cell pin; each nfrac bit flips with the given probability a cycle
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        repeat (cycles) begin
            #(period_ps / 4) fdiv = 1'b1;
            #(period_ps / 2) fdiv = 1'b0;
            for (int bit_index = 0; bit_index < 24; bit_index++) begin
                if (($unsigned($random(seed)) % 1000000) < threshold)
                    nfrac_fb[bit_index] = ~nfrac_fb[bit_index];
            end
            #(period_ps / 4);
        end
        $dumpflush;
        $display("logic_activity: %0d cycles of %0d ps, nint=%0d nfrac=%0d activity=%f",
                 cycles, period_ps, nint, nfrac, activity);
        $finish;
    end

endmodule
