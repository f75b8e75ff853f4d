// Control logic directed testbench

`timescale 1ps / 1ps

module tb_es_ctrl_smoke;

    import es_regs_pkg::*;

    // Oscillator table of the testbench: f = F0 STEP^band (1 + KV (V_mid - vctrl)), negative gain
    localparam real F0 = 3.4e9;
    localparam real STEP = 1.049;
    localparam real KV = 0.30;
    localparam real V_MID = 0.35;
    localparam real V_HALF = 0.125;
    localparam real FREF = 250.0e6;

    logic        ref_clk = 1'b0;
    logic        fdiv = 1'b0;
    logic        fdiv_half = 1'b0;
    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [3:0]  band;
    logic [2:0]  trim;
    logic        pre;
    logic [1:0]  s;
    logic        en;
    logic        pfd_rst;
    logic        gate_en;
    logic [4:0]  p;
    logic        lock;

    es_ctrl dut (.*);

    int passed = 0;
    int failed = 0;

    // Testbench knobs
    logic ref_running = 1'b1;
    logic loop_closes = 1'b1;
    logic slip_request = 1'b0;
    real  table_scale = 1.0;
    real  vctrl = V_MID;

    // Reference and APB clocks
    always begin
        #2000;
        if (ref_running)
            ref_clk = ~ref_clk;
    end
    always #5000 pclk = ~pclk;

    // Control voltage: precharge levels, else held (the loop itself is ideal, below)
    always @* begin
        if (pre) begin
            case (s)
                2'b00:   vctrl = V_MID - V_HALF;
                2'b10:   vctrl = V_MID + V_HALF;
                default: vctrl = V_MID;
            endcase
        end
    end

    function automatic real frequency(input int code, input real v);
        return table_scale * F0 * (STEP ** code) * (1.0 + KV * (V_MID - v));
    endfunction

    // Divider outputs: a stand-in for the oscillator and es_mmd
    // Open loop, fdiv runs at f / p, high for one oscillator period, and the tap rises p / 2 oscillator
    // periods after it. With the pump enabled and the PFD released the loop is taken as ideal: fdiv
    // follows the reference with a fixed delay, as in lock, when the band can reach the target. A slip
    // request adds one extra fdiv edge.
    real  ratio = 20.0;
    logic closed;
    assign closed = en && !pfd_rst && loop_closes
                    && frequency(band, V_MID + V_HALF) <= ratio * FREF
                    && frequency(band, V_MID - V_HALF) >= ratio * FREF;

    // The oscillator keeps running on the reference's grid when the reference stops.
    logic aligned = 1'b0;
    always begin
        real period_ps;
        real high_ps;
        int  modulus;
        if (closed) begin
            if (!aligned) begin
                @(posedge ref_clk);
                #150;
                aligned = 1'b1;
            end
            vctrl = V_MID + (1.0 - ratio * FREF / frequency(band, V_MID)) / KV;
            fdiv = 1'b1;
            fdiv_half = 1'b0;
            #200;
            fdiv = 1'b0;
            if (slip_request) begin
                #650;
                fdiv_half = 1'b1;
                #850;
                fdiv = 1'b1;
                fdiv_half = 1'b0;
                #200;
                fdiv = 1'b0;
                slip_request = 1'b0;
                #950;
                fdiv_half = 1'b1;
                #1150;
            end else begin
                #1800;
                fdiv_half = 1'b1;
                #2000;
            end
        end else begin
            aligned = 1'b0;
            fdiv = 1'b1;
            fdiv_half = 1'b0;
            #50;
            modulus = int'(p);
            high_ps = 1.0e12 / frequency(band, vctrl);
            period_ps = modulus * high_ps;
            #(high_ps - 50.0);
            fdiv = 1'b0;
            #((modulus / 2 - 1) * high_ps);
            fdiv_half = 1'b1;
            #(period_ps - (modulus / 2) * high_ps);
        end
    end

    // Count entries into SEARCH (the testbench looks inside the sequencer)
    int searches = 0;
    always @(posedge ref_clk)
        if (dut.seq.state_ref == STATE_SEARCH && dut.seq.timer_ref == 11'd0 && dut.seq.phase_ref == 2'd0
            && dut.seq.band_ref == 4'b1000)
            searches++;

    // Level chosen for the closing precharge
    logic [1:0] close_level = 2'b11;
    logic [1:0] last_level = 2'b11;
    always @(posedge ref_clk)
        if (pre)
            last_level <= s;
    always @(negedge pre)
        close_level = last_level;

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) begin
            passed++;
            $display("ok   %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(negedge pclk);
        psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(negedge pclk);
        penable = 1'b1;
        @(posedge pclk);
        data = prdata;
        @(negedge pclk);
        psel = 1'b0; penable = 1'b0;
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(negedge pclk);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge pclk);
        penable = 1'b1;
        @(negedge pclk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    function automatic logic [3:0] state_of(input logic [31:0] status);
        return status[STATUS_STATE_LSB +: STATUS_STATE_WIDTH];
    endfunction

    // Poll STATUS until the state is one of two, or time out; returns the microseconds taken
    task automatic wait_state(input logic [3:0] first, input logic [3:0] second, input real limit_us,
                              output real taken_us, output logic [31:0] status);
        realtime start = $realtime;
        do begin
            #100000;
            apb_read(STATUS_OFFSET, status);
        end while (state_of(status) != first && state_of(status) != second
                   && ($realtime - start) < limit_us * 1.0e6);
        taken_us = ($realtime - start) / 1.0e6;
    endtask

    // Start from reset at a ratio
    task automatic start_at(input real n, input logic auto_relock);
        longint fixed;
        logic [31:0] status;
        ratio = n;
        fixed = longint'(n * 16777216.0 + 0.5);
        presetn = 1'b0;
        #20000;
        presetn = 1'b1;
        #100000;
        apb_write(NINT_OFFSET, 32'(fixed >> 24));
        apb_write(NFRAC_OFFSET, 32'(fixed & 64'hff_ffff));
        apb_write(CTRL_OFFSET, {29'd0, 1'b0, auto_relock, 1'b1});
        searches = 0;
        close_level = 2'b11;
    endtask

    // Lock drops seen by the spread measurement
    int drops = 0;
    logic watching = 1'b0;
    always @(negedge lock)
        if (watching)
            drops++;

    // Watch one triangle period from its zero: peak, period, and the mean modulus against N - offset
    task automatic measure_spread(input real n, input int step);
        longint sum_p = 0;
        real    sum_n = 0.0;
        longint peak = 0;
        int     period = 0;
        logic   seen_zero = 1'b0;
        watching = 1'b1;
        drops = 0;
        // Sample 100 ps after each fdiv edge; a period runs from one start out of zero to the next
        do begin
            @(posedge fdiv);
            #100;
        end while (dut.offset_fb != 0);
        do begin
            @(posedge fdiv);
            #100;
        end while (dut.offset_fb == 0);
        do begin
            sum_p += p;
            sum_n += n - real'(dut.offset_fb) / 16777216.0;
            if (dut.offset_fb > peak)
                peak = dut.offset_fb;
            period++;
            @(posedge fdiv);
            #100;
            seen_zero = seen_zero || dut.offset_fb == 0;
        end while (!(seen_zero && dut.offset_fb != 0));
        $display("smoke: triangle peak %0d (%0.4f %% of N), period %0d, mean p %0.5f, mean N - offset %0.5f",
                 peak, 100.0 * peak / 16777216.0 / n, period, real'(sum_p) / period, sum_n / period);
        check("spread: peak 4096 steps", peak == 64'(4096 * step));
        check("spread: period 8192 fdiv cycles", period == 8192);
        check("spread: mean modulus follows N - offset within 0.001",
              (real'(sum_p) / period - sum_n / period) < 0.001 && (sum_n / period - real'(sum_p) / period) < 0.001);
        watching = 1'b0;
    endtask

    // Stop the reference for 1 us at one level: pump off and gate shut within a reference period of the
    // first missing edge, then HOLDOVER and a relock on the held band
    task automatic reference_stop(input logic high);
        logic [31:0] status;
        real         taken_us;
        realtime     missing;
        string       level = high ? "stop high" : "stop low";
        $display("smoke: reference stopped %s", high ? "high" : "low");
        if (high)
            @(posedge ref_clk);
        else
            @(negedge ref_clk);
        ref_running = 1'b0;
        missing = $realtime + 2000;
        while (en && $realtime < missing + 12000)
            #10;
        $display("smoke: pump off %0.0f ps after the first missing edge", $realtime - missing);
        check({level, ": pump off within 4 ns of the first missing edge"}, !en && $realtime <= missing + 4000);
        check({level, ": PFD reset, gate shut, no lock flag"}, pfd_rst && !gate_en && !lock);
        #500000;
        apb_read(STATUS_OFFSET, status);
        check({level, ": HOLDOVER and REF_LOST in STATUS"}, status[STATUS_HOLDOVER_LSB] && status[STATUS_REF_LOST_LSB]);
        check({level, ": band held"}, band == 4'd8 && !pre);
        #500000;
        ref_running = 1'b1;
        wait_state(STATE_LOCKED, STATE_ERROR, 10.0, taken_us, status);
        check({level, ": relocked after the reference returned"}, state_of(status) == STATE_LOCKED && lock && gate_en);
        check({level, ": no new search"}, searches == 1);
        check({level, ": no loss of lock flagged"}, !status[STATUS_LOL_LSB]);
    endtask

    // Expected search result: the highest band at or below the target at V_mid
    function automatic int expected_band(input real n);
        int best = 0;
        for (int code = 0; code < 16; code++)
            if (frequency(code, V_MID) <= n * FREF)
                best = code;
        return best;
    endfunction

    // Expected trim from the counts that the logic read
    function automatic int expected_trim(input int c_lo, input int c_hi, input real n, input real g);
        int k = 0;
        for (int j = 1; j <= 7; j++)
            if (8.0 * (c_lo - c_hi) * (1.17 ** (j - 0.5)) < g * n)
                k++;
        return k;
    endfunction

    initial begin
        logic [31:0] status, count;
        real taken_us;
        int c_lo, c_hi, c_lo_expected, c_hi_expected;

        // Lock at N = 20.5: band 8, target near c_lo, so the loop closes from V_lo
        $display("smoke: N = 20.5");
        start_at(20.5, 1'b0);
        wait_state(STATE_LOCKED, STATE_ERROR, 40.0, taken_us, status);
        $display("smoke: state %0d after %0.1f us, band %0d, trim %0d", state_of(status), taken_us,
                 status[STATUS_BAND_LSB +: 4], status[STATUS_TRIM_LSB +: 3]);
        check("20.5: LOCKED within 25 us", state_of(status) == STATE_LOCKED && taken_us < 25.0);
        check("20.5: band from the table", status[STATUS_BAND_LSB +: 4] == 4'(expected_band(20.5)));
        apb_read(COUNT_OFFSET, count);
        c_lo = int'(count[COUNT_C_LO_LSB +: COUNT_C_LO_WIDTH]);
        c_hi = int'(count[COUNT_C_HI_LSB +: COUNT_C_HI_WIDTH]);
        c_lo_expected = int'(512.0 * frequency(8, V_MID - V_HALF) / 8.0 / FREF);
        c_hi_expected = int'(512.0 * frequency(8, V_MID + V_HALF) / 8.0 / FREF);
        $display("smoke: c_lo %0d (table %0d), c_hi %0d (table %0d), search count %0d", c_lo, c_lo_expected,
                 c_hi, c_hi_expected, count[COUNT_SEARCH_LSB +: COUNT_SEARCH_WIDTH]);
        check("20.5: c_lo within 3 of the table", c_lo - c_lo_expected <= 3 && c_lo_expected - c_lo <= 3);
        check("20.5: c_hi within 3 of the table", c_hi - c_hi_expected <= 3 && c_hi_expected - c_hi <= 3);
        check("20.5: trim from the counts", status[STATUS_TRIM_LSB +: 3] == 3'(expected_trim(c_lo, c_hi, 20.5, real'(CAL_RESET[CAL_G_LSB +: CAL_G_WIDTH]) / 4.0)));
        check("20.5: closed from V_lo", close_level == 2'b00);
        check("20.5: lock flag, gate open, pump on", lock && gate_en && en && !pfd_rst && !pre);

        // Stop the reference high, then low
        reference_stop(1'b1);
        reference_stop(1'b0);

        // Slip with the reference running, no auto relock: LOL, gate stays open
        $display("smoke: cycle slip");
        @(posedge ref_clk);
        slip_request = 1'b1;
        #200000;
        apb_read(STATUS_OFFSET, status);
        check("slip: LOL set, still LOCKED, gate open", status[STATUS_LOL_LSB] && state_of(status) == STATE_LOCKED && gate_en);
        check("slip: not taken for a lost reference", !status[STATUS_HOLDOVER_LSB]);
        apb_write(STATUS_OFFSET, 32'(1) << STATUS_LOL_LSB);
        apb_read(STATUS_OFFSET, status);
        check("slip: LOL cleared by writing 1", !status[STATUS_LOL_LSB]);

        // Slip with auto relock: back to SEARCH and locked again
        apb_write(CTRL_OFFSET, 32'h3);
        #100000;
        @(posedge ref_clk);
        slip_request = 1'b1;
        #200000;
        wait_state(STATE_LOCKED, STATE_ERROR, 30.0, taken_us, status);
        check("relock: searched again and locked", searches == 2 && state_of(status) == STATE_LOCKED && lock);
        check("relock: LOL set", status[STATUS_LOL_LSB]);

        // Spread: a down-going triangle of 4096 steps each way, enabled and disabled at its zero
        $display("smoke: spread");
        apb_write(SSC_STEP_OFFSET, 32'd420);
        apb_write(CTRL_OFFSET, 32'h5);
        measure_spread(20.5, 420);
        apb_write(CTRL_OFFSET, 32'h1);
        #2000000;
        check("spread: disable waits for the triangle's zero", dut.offset_fb != 0);
        #35000000;
        check("spread: off at zero", dut.offset_fb == 0);
        apb_read(STATUS_OFFSET, status);
        check("spread: lock held throughout", state_of(status) == STATE_LOCKED && lock && drops == 0);

        // Target above band 8's window: one try of band 9
        $display("smoke: N = 20.816");
        start_at(20.816, 1'b0);
        wait_state(STATE_LOCKED, STATE_ERROR, 40.0, taken_us, status);
        check("20.816: neighbour band 9 locks", state_of(status) == STATE_LOCKED && status[STATUS_BAND_LSB +: 4] == 4'd9);

        // Reference paused during the search: counts discarded, search restarted, right band
        $display("smoke: reference pause in SEARCH");
        start_at(20.5, 1'b0);
        #3000000;
        @(posedge ref_clk);
        ref_running = 1'b0;
        #100000;
        ref_running = 1'b1;
        wait_state(STATE_LOCKED, STATE_ERROR, 40.0, taken_us, status);
        check("pause: search restarted", searches == 2);
        check("pause: locked in band 8", state_of(status) == STATE_LOCKED && status[STATUS_BAND_LSB +: 4] == 4'd8);

        // No band reaches the target: CAL_RANGE
        $display("smoke: table too slow");
        table_scale = 0.5;
        start_at(20.5, 1'b0);
        wait_state(STATE_ERROR, STATE_LOCKED, 40.0, taken_us, status);
        $display("smoke: state %0d after %0.1f us, band %0d, status %h", state_of(status), taken_us,
                 status[STATUS_BAND_LSB +: 4], status);
        check("range: ERROR with CAL_RANGE", state_of(status) == STATE_ERROR && status[STATUS_CAL_RANGE_LSB]
                                             && !status[STATUS_CAL_LOCK_LSB] && !gate_en && !en);
        table_scale = 1.0;

        // The loop never locks: two tries, then CAL_LOCK
        $display("smoke: loop open");
        loop_closes = 1'b0;
        start_at(20.5, 1'b0);
        wait_state(STATE_ERROR, STATE_LOCKED, 60.0, taken_us, status);
        check("timeout: ERROR with CAL_LOCK after two searches", state_of(status) == STATE_ERROR
                                                               && status[STATUS_CAL_LOCK_LSB] && searches == 2);
        loop_closes = 1'b1;

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
