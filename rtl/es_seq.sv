// Start-up sequencer and calibration

`timescale 1ns / 1ps

module es_seq
    import es_regs_pkg::*;
#(
    // Trim thresholds r^(j - 1/2) for j = 1..7 in 4.12 fixed point (r = 1.17, the present pump)
    parameter logic [13:0] TRIM_STEP_1 = 14'd4431,
    parameter logic [13:0] TRIM_STEP_2 = 14'd5184,
    parameter logic [13:0] TRIM_STEP_3 = 14'd6065,
    parameter logic [13:0] TRIM_STEP_4 = 14'd7096,
    parameter logic [13:0] TRIM_STEP_5 = 14'd8302,
    parameter logic [13:0] TRIM_STEP_6 = 14'd9714,
    parameter logic [13:0] TRIM_STEP_7 = 14'd11365,
    // Lower edge of the spread, 0.995 in 0.16 fixed point
    parameter logic [15:0] SPREAD_LOW = 16'd65208,
    parameter int          GUARD = 4
) (
    input  logic        ref_clk,
    input  logic        rst_ref,

    // configuration
    input  logic        start_ref,
    input  logic        auto_relock_ref,
    input  logic [4:0]  nint_ref,
    input  logic [23:0] nfrac_ref,
    input  logic [9:0]  g_ref,

    // counts and detectors
    input  logic [15:0] count_fb_ref,
    input  logic        locked_ref,
    input  logic        unlock_ref,
    input  logic        slip_ref,
    input  logic        lost_ref,
    input  logic        hold_ref,
    input  logic        pause_ref,

    // analog controls
    output state_t      state_ref,
    output logic [3:0]  band_ref,
    output logic [2:0]  trim_ref,
    output logic        pre_ref,
    output logic [1:0]  s_ref,
    output logic        en_ref,
    output logic        pfd_rst_ref,
    output logic        gate_ref,
    output logic        lock_ref,

    // divider mode and detector controls
    output logic        gain_mode_ref,
    output logic        mash_run_ref,
    output logic        arm_ref,
    output logic        release_ref,
    output logic        pause_arm_ref,
    output logic        lockdet_enable_ref,

    // status
    output logic        unlock_event_ref,
    output logic        cal_range_ref,
    output logic        cal_lock_ref,
    output logic [10:0] c_lo_ref,
    output logic [10:0] c_hi_ref,
    output logic [9:0]  search_count_ref,

    // ratio handover to the fdiv domain
    output logic        ratio_taken_ref
);

    typedef enum logic [1:0] {
        SETTLE,
        WINDOW,
        DECIDE
    } phase_t;

    localparam logic [1:0] LEVEL_LO  = 2'b00;
    localparam logic [1:0] LEVEL_MID = 2'b01;
    localparam logic [1:0] LEVEL_HI  = 2'b10;

    phase_t      phase_ref;
    logic [10:0] timer_ref;
    logic [15:0] window_start_ref;
    logic [15:0] window_count_ref;
    logic [1:0]  search_bit_ref;
    logic        gain_high_ref;
    logic        retried_ref;
    logic        tries_ref;
    logic        from_holdover_ref;
    logic [2:0]  trim_step_ref;
    logic        trim_busy_ref;
    logic [1:0]  close_level_ref;
    logic [28:0] n_ref;
    logic [10:0] window_saturated_ref;
    logic        search_keep_last_ref;
    logic [28:0] n_served_ref;

    // Ratio N in 5.24 fixed point
    assign n_ref = {nint_ref, nfrac_ref};
    assign window_count_ref = count_fb_ref - window_start_ref;
    assign window_saturated_ref = |window_count_ref[15:11] ? 11'h7ff : window_count_ref[10:0];

    // Search decision: count <= W_s N / NINT, i.e. count NINT 2^16 <= N 2^24 (W_s = 256)
    logic [20:0] search_product_ref;
    logic        search_keep_ref;
    assign search_product_ref = window_count_ref * nint_ref;
    assign search_keep_ref = search_product_ref <= {8'd0, n_ref[28:16]};

    // Window check: T = W_g N / 8 = 64 N; T and 0.995 T inside [c_hi, c_lo]
    logic [44:0] target_low_ref;
    logic        target_above_ref;
    logic        target_below_ref;
    assign target_low_ref = n_ref * SPREAD_LOW;
    assign target_above_ref = {c_lo_ref, 18'd0} < n_ref;
    assign target_below_ref = {c_hi_ref, 34'd0} > target_low_ref;

    // Ratio change: a new N is kept only while T and 0.995 T stay inside the band's window
    logic ratio_new_ref;
    logic ratio_inside_ref;
    logic leave_band_ref;
    logic research_ref;
    assign ratio_new_ref = n_ref != n_served_ref;
    assign ratio_inside_ref = !target_above_ref && !target_below_ref;
    assign leave_band_ref = start_ref && ratio_new_ref && !ratio_inside_ref && !lost_ref &&
                            (state_ref == STATE_CLOSE || state_ref == STATE_WAIT_LOCK || state_ref == STATE_LOCKED);
    assign research_ref = leave_band_ref || (start_ref && ratio_new_ref && (state_ref == STATE_SEARCH ||
                                             state_ref == STATE_GAIN || state_ref == STATE_CHECK));
    assign ratio_taken_ref = !ratio_new_ref;

    // Third of the window that T falls in, for the closing precharge
    logic [30:0] target_offset_ref;
    logic [30:0] window_span_ref;
    logic [32:0] target_offset3_ref;
    assign target_offset_ref = {2'b00, n_ref} - {2'b00, c_hi_ref, 18'd0};
    assign window_span_ref = {2'b00, c_lo_ref - c_hi_ref, 18'd0};
    assign target_offset3_ref = {2'b00, target_offset_ref} + {1'b0, target_offset_ref, 1'b0};

    // Trim: k = number of j with 8 S r^(j - 1/2) < G N, one comparison a cycle
    logic [13:0] trim_threshold_ref;
    logic [24:0] trim_product_ref;
    logic [27:0] trim_lhs_ref;
    logic [24:0] trim_rhs_ref;
    logic [10:0] slope_ref;
    assign slope_ref = c_lo_ref - c_hi_ref;
    always_comb begin
        case (trim_step_ref)
            3'd0:    trim_threshold_ref = TRIM_STEP_1;
            3'd1:    trim_threshold_ref = TRIM_STEP_2;
            3'd2:    trim_threshold_ref = TRIM_STEP_3;
            3'd3:    trim_threshold_ref = TRIM_STEP_4;
            3'd4:    trim_threshold_ref = TRIM_STEP_5;
            3'd5:    trim_threshold_ref = TRIM_STEP_6;
            default: trim_threshold_ref = TRIM_STEP_7;
        endcase
    end
    assign trim_product_ref = slope_ref * trim_threshold_ref;
    assign trim_lhs_ref = {trim_product_ref, 3'b000};
    assign trim_rhs_ref = g_ref * n_ref[28:14];

    // Step the sequencer
    always_ff @(posedge ref_clk or posedge rst_ref) begin
        if (rst_ref) begin
            state_ref         <= STATE_RESET;
            phase_ref         <= SETTLE;
            timer_ref         <= '0;
            window_start_ref  <= '0;
            search_bit_ref    <= 2'd3;
            gain_high_ref     <= 1'b0;
            retried_ref       <= 1'b0;
            tries_ref         <= 1'b0;
            from_holdover_ref <= 1'b0;
            trim_step_ref     <= '0;
            trim_busy_ref     <= 1'b0;
            close_level_ref   <= LEVEL_MID;
            band_ref          <= STATUS_RESET[STATUS_BAND_LSB +: STATUS_BAND_WIDTH];
            trim_ref          <= 3'd0;
            release_ref       <= 1'b0;
            unlock_event_ref  <= 1'b0;
            cal_range_ref     <= 1'b0;
            cal_lock_ref      <= 1'b0;
            c_lo_ref          <= '0;
            c_hi_ref          <= '0;
            search_count_ref  <= '0;
            n_served_ref      <= {NINT_RESET[4:0], NFRAC_RESET[23:0]};
        end else begin
            timer_ref <= timer_ref + 11'd1;

            // Drop the release once the fdiv domain has let go
            if (!slip_ref && !lost_ref)
                release_ref <= 1'b0;

            if (!start_ref) begin
                state_ref     <= STATE_RESET;
                cal_range_ref <= 1'b0;
                cal_lock_ref  <= 1'b0;
                tries_ref     <= 1'b0;
                n_served_ref  <= n_ref;
            end else if (research_ref) begin
                // A new ratio during the calibration, or outside the band's window: search again
                // The band moves in the first settling cycle, after the gate has closed.
                state_ref      <= STATE_SEARCH;
                phase_ref      <= SETTLE;
                timer_ref      <= '0;
                search_bit_ref <= 2'd3;
                gain_high_ref  <= 1'b0;
                retried_ref    <= 1'b0;
                tries_ref      <= 1'b0;
                n_served_ref   <= n_ref;
            end else begin
                // Take a new ratio before the search or inside the band's window; after HOLDOVER, CLOSE decides
                if (state_ref != STATE_HOLDOVER && (ratio_inside_ref || state_ref == STATE_RESET ||
                                                    state_ref == STATE_BIAS || state_ref == STATE_ERROR))
                    n_served_ref <= n_ref;

                case (state_ref)
                    STATE_RESET: begin
                        state_ref <= STATE_BIAS;
                        timer_ref <= '0;
                    end

                    STATE_BIAS: begin
                        if (timer_ref == 11'(BIAS_CYCLES - 1)) begin
                            state_ref <= STATE_SEARCH;
                            timer_ref <= '0;
                        end
                        band_ref       <= 4'b1000;
                        search_bit_ref <= 2'd3;
                        phase_ref      <= SETTLE;
                    end

                    STATE_SEARCH, STATE_GAIN: begin
                        case (phase_ref)
                            SETTLE: begin
                                if (state_ref == STATE_SEARCH && search_bit_ref == 2'd3)
                                    band_ref <= 4'b1000;
                                if (timer_ref == 11'(SETTLE_CYCLES - 1)) begin
                                    phase_ref        <= WINDOW;
                                    timer_ref        <= '0;
                                    window_start_ref <= count_fb_ref;
                                end
                            end
                            WINDOW: begin
                                if (timer_ref == 11'((state_ref == STATE_SEARCH ? SEARCH_WINDOW : GAIN_WINDOW) - 1))
                                begin
                                    phase_ref <= DECIDE;
                                    timer_ref <= '0;
                                    if (state_ref == STATE_SEARCH)
                                        search_count_ref <= window_saturated_ref[10] ? 10'h3ff
                                                                                     : window_saturated_ref[9:0];
                                    else if (gain_high_ref)
                                        c_hi_ref <= window_saturated_ref;
                                    else
                                        c_lo_ref <= window_saturated_ref;
                                end
                            end
                            default: begin
                                // Decide after the guard, so that a pause at the window's end is seen
                                if (timer_ref == 11'(GUARD - 1)) begin
                                    phase_ref <= SETTLE;
                                    timer_ref <= '0;
                                    if (pause_ref) begin
                                        state_ref      <= STATE_SEARCH;
                                        band_ref       <= 4'b1000;
                                        search_bit_ref <= 2'd3;
                                        gain_high_ref  <= 1'b0;
                                        retried_ref    <= 1'b0;
                                    end else if (state_ref == STATE_SEARCH) begin
                                        if (!search_keep_last_ref)
                                            band_ref[search_bit_ref] <= 1'b0;
                                        if (search_bit_ref == 2'd0) begin
                                            state_ref     <= STATE_GAIN;
                                            gain_high_ref <= 1'b0;
                                            retried_ref   <= 1'b0;
                                        end else begin
                                            band_ref[search_bit_ref - 2'd1] <= 1'b1;
                                            search_bit_ref <= search_bit_ref - 2'd1;
                                        end
                                    end else if (!gain_high_ref) begin
                                        gain_high_ref <= 1'b1;
                                    end else begin
                                        state_ref     <= STATE_CHECK;
                                        gain_high_ref <= 1'b0;
                                        trim_busy_ref <= 1'b0;
                                    end
                                end
                            end
                        endcase
                    end

                    STATE_CHECK: begin
                        if (!trim_busy_ref) begin
                            if (!target_above_ref && !target_below_ref) begin
                                // Inside: trim, then close at the nearest third
                                trim_busy_ref <= 1'b1;
                                trim_step_ref <= 3'd0;
                                trim_ref      <= 3'd0;
                                if (target_offset3_ref > {1'b0, window_span_ref, 1'b0})
                                    close_level_ref <= LEVEL_LO;
                                else if (target_offset3_ref < {2'b00, window_span_ref})
                                    close_level_ref <= LEVEL_HI;
                                else
                                    close_level_ref <= LEVEL_MID;
                            end else if (!retried_ref && target_above_ref && band_ref != 4'd15) begin
                                state_ref   <= STATE_GAIN;
                                band_ref    <= band_ref + 4'd1;
                                retried_ref <= 1'b1;
                                timer_ref   <= '0;
                            end else if (!retried_ref && !target_above_ref && band_ref != 4'd0) begin
                                state_ref   <= STATE_GAIN;
                                band_ref    <= band_ref - 4'd1;
                                retried_ref <= 1'b1;
                                timer_ref   <= '0;
                            end else begin
                                state_ref     <= STATE_ERROR;
                                cal_range_ref <= 1'b1;
                            end
                        end else begin
                            if (trim_lhs_ref < {3'b000, trim_rhs_ref})
                                trim_ref <= trim_ref + 3'd1;
                            trim_step_ref <= trim_step_ref + 3'd1;
                            if (trim_step_ref == 3'd6) begin
                                state_ref         <= STATE_CLOSE;
                                from_holdover_ref <= 1'b0;
                                timer_ref         <= '0;
                            end
                        end
                    end

                    STATE_CLOSE: begin
                        if (from_holdover_ref) begin
                            // The filter still holds vctrl: release the hold and close at once
                            release_ref <= 1'b1;
                            if (release_ref && !lost_ref && !hold_ref) begin
                                state_ref <= STATE_WAIT_LOCK;
                                timer_ref <= '0;
                            end
                        end else if (timer_ref == 11'(SETTLE_CYCLES - 1)) begin
                            state_ref <= STATE_WAIT_LOCK;
                            timer_ref <= '0;
                        end
                    end

                    STATE_WAIT_LOCK: begin
                        if (lost_ref) begin
                            state_ref <= STATE_HOLDOVER;
                            timer_ref <= '0;
                        end else if (slip_ref && !release_ref) begin
                            // A slip while acquiring: let the loop go on
                            release_ref <= 1'b1;
                        end else if (locked_ref) begin
                            state_ref <= STATE_LOCKED;
                            tries_ref <= 1'b0;
                        end else if (timer_ref == 11'(LOCK_TIMEOUT - 1)) begin
                            tries_ref <= 1'b1;
                            timer_ref <= '0;
                            if (tries_ref) begin
                                state_ref    <= STATE_ERROR;
                                cal_lock_ref <= 1'b1;
                            end else begin
                                state_ref      <= STATE_SEARCH;
                                phase_ref      <= SETTLE;
                                band_ref       <= 4'b1000;
                                search_bit_ref <= 2'd3;
                            end
                        end
                    end

                    STATE_LOCKED: begin
                        if (lost_ref) begin
                            state_ref <= STATE_HOLDOVER;
                            timer_ref <= '0;
                        end else if ((slip_ref && !release_ref) || unlock_ref) begin
                            // Loss of lock: a slip with the reference running, or the count moved
                            release_ref      <= slip_ref;
                            unlock_event_ref <= ~unlock_event_ref;
                            if (auto_relock_ref) begin
                                state_ref      <= STATE_SEARCH;
                                phase_ref      <= SETTLE;
                                timer_ref      <= '0;
                                band_ref       <= 4'b1000;
                                search_bit_ref <= 2'd3;
                            end
                        end
                    end

                    STATE_HOLDOVER: begin
                        // Codes frozen; the reference must run for REF_RETURN cycles
                        if (timer_ref == 11'(REF_RETURN - 1)) begin
                            state_ref         <= STATE_CLOSE;
                            from_holdover_ref <= 1'b1;
                            timer_ref         <= '0;
                        end
                    end

                    default: begin
                        // ERROR until CTRL.START falls
                        state_ref <= STATE_ERROR;
                    end
                endcase
            end
        end
    end

    // Keep the search decision of the window just counted
    always_ff @(posedge ref_clk or posedge rst_ref) begin
        if (rst_ref)
            search_keep_last_ref <= 1'b0;
        else if (phase_ref == WINDOW)
            search_keep_last_ref <= search_keep_ref;
    end

    // Register the outputs from the state
    always_ff @(posedge ref_clk or posedge rst_ref) begin
        if (rst_ref) begin
            pre_ref            <= 1'b1;
            s_ref              <= LEVEL_MID;
            en_ref             <= 1'b0;
            pfd_rst_ref        <= 1'b1;
            gate_ref           <= 1'b0;
            lock_ref           <= 1'b0;
            gain_mode_ref      <= 1'b0;
            mash_run_ref       <= 1'b0;
            arm_ref            <= 1'b0;
            pause_arm_ref      <= 1'b0;
            lockdet_enable_ref <= 1'b0;
        end else begin
            pre_ref            <= 1'b1;
            s_ref              <= LEVEL_MID;
            en_ref             <= 1'b0;
            pfd_rst_ref        <= 1'b1;
            gate_ref           <= 1'b0;
            lock_ref           <= 1'b0;
            gain_mode_ref      <= 1'b0;
            mash_run_ref       <= 1'b0;
            arm_ref            <= 1'b0;
            pause_arm_ref      <= 1'b0;
            lockdet_enable_ref <= 1'b0;
            case (state_ref)
                STATE_SEARCH: begin
                    pause_arm_ref <= !(phase_ref == SETTLE && timer_ref < 11'd4);
                end
                STATE_GAIN: begin
                    s_ref         <= gain_high_ref ? LEVEL_HI : LEVEL_LO;
                    gain_mode_ref <= 1'b1;
                    pause_arm_ref <= !(phase_ref == SETTLE && timer_ref < 11'd4);
                end
                STATE_CHECK: begin
                    gain_mode_ref <= 1'b1;
                end
                STATE_CLOSE: begin
                    pre_ref      <= !from_holdover_ref;
                    s_ref        <= close_level_ref;
                    mash_run_ref <= 1'b1;
                    arm_ref      <= from_holdover_ref;
                end
                STATE_WAIT_LOCK: begin
                    pre_ref            <= 1'b0;
                    en_ref             <= 1'b1;
                    pfd_rst_ref        <= 1'b0;
                    mash_run_ref       <= 1'b1;
                    arm_ref            <= 1'b1;
                    lockdet_enable_ref <= 1'b1;
                end
                STATE_LOCKED: begin
                    pre_ref            <= 1'b0;
                    en_ref             <= 1'b1;
                    pfd_rst_ref        <= 1'b0;
                    gate_ref           <= !leave_band_ref;
                    lock_ref           <= locked_ref && !leave_band_ref;
                    mash_run_ref       <= 1'b1;
                    arm_ref            <= 1'b1;
                    lockdet_enable_ref <= 1'b1;
                end
                STATE_HOLDOVER: begin
                    pre_ref      <= 1'b0;
                    mash_run_ref <= 1'b1;
                    arm_ref      <= 1'b1;
                end
                default: ;
            endcase
        end
    end

endmodule
