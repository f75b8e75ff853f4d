// APB register block

`timescale 1ns / 1ps

module es_regs
    import es_regs_pkg::*;
(
    input  logic        pclk,
    input  logic        rst_p,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // configuration, held between applies
    output logic        apply_toggle_p,
    output logic        start_p,
    output logic        auto_relock_p,
    output logic        ssc_en_p,
    output logic [4:0]  nint_p,
    output logic [23:0] nfrac_p,
    output logic [15:0] step_p,
    output logic [9:0]  g_p,
    input  logic        apply_ack_ref,
    input  logic        apply_ack_fb,

    // status from the ref and fdiv domains
    input  logic [3:0]  state_ref,
    input  logic        lock_ref,
    input  logic        cal_range_ref,
    input  logic        cal_lock_ref,
    input  logic [3:0]  band_ref,
    input  logic [2:0]  trim_ref,
    input  logic [10:0] c_lo_ref,
    input  logic [10:0] c_hi_ref,
    input  logic [9:0]  search_count_ref,
    input  logic        unlock_event_ref,
    input  logic        lost_fb,

    // monitors
    input  logic        ref_stopped_p,
    input  logic        osc_stopped_p
);

    localparam int STATUS_BITS = 4 + 1 + 1 + 1 + 4 + 3 + 11 + 11 + 10;

    logic [31:0] ctrl_p;
    logic [31:0] nint_reg_p;
    logic [31:0] nfrac_reg_p;
    logic [31:0] step_reg_p;
    logic [31:0] cal_p;
    logic        unlock_sticky_p;
    logic        write_p;
    logic        read_hit_p;

    logic [STATUS_BITS-1:0] status_async;
    logic [STATUS_BITS-1:0] status_sync_p;
    logic [STATUS_BITS-1:0] status_last_p;
    logic [STATUS_BITS-1:0] status_p;
    logic [1:0]             ack_p;
    logic                   unlock_event_p;
    logic                   unlock_event_last_p;
    logic                   lost_p;

    assign write_p = psel && penable && pwrite;
    assign pready  = 1'b1;

    // Status crossing: two flops a bit, then taken only when two samples agree
    // A bus caught while its bits change reads as a mix for one pclk cycle; the filter drops it.
    assign status_async = {state_ref, lock_ref, cal_range_ref, cal_lock_ref, band_ref, trim_ref,
                           c_lo_ref, c_hi_ref, search_count_ref};

    localparam logic [STATUS_BITS-1:0] STATUS_ASYNC_RESET = {
        STATUS_RESET[STATUS_STATE_LSB +: STATUS_STATE_WIDTH], 3'b000,
        STATUS_RESET[STATUS_BAND_LSB +: STATUS_BAND_WIDTH], STATUS_RESET[STATUS_TRIM_LSB +: STATUS_TRIM_WIDTH],
        (11 + 11 + 10)'(0)
    };

    es_sync2 #(.WIDTH(STATUS_BITS), .RESET(STATUS_ASYNC_RESET)) sync_status (
        .clk(pclk),
        .rst(rst_p),
        .d  (status_async),
        .q  (status_sync_p)
    );

    es_sync2 #(.WIDTH(4)) sync_events (
        .clk(pclk),
        .rst(rst_p),
        .d  ({apply_ack_ref, apply_ack_fb, unlock_event_ref, lost_fb}),
        .q  ({ack_p, unlock_event_p, lost_p})
    );

    always_ff @(posedge pclk or posedge rst_p) begin
        if (rst_p) begin
            status_last_p <= STATUS_ASYNC_RESET;
            status_p      <= STATUS_ASYNC_RESET;
        end else begin
            status_last_p <= status_sync_p;
            if (status_sync_p == status_last_p)
                status_p <= status_sync_p;
        end
    end

    // Write the registers; a CTRL write copies the set to the held outputs and toggles apply
    always_ff @(posedge pclk or posedge rst_p) begin
        if (rst_p) begin
            ctrl_p              <= CTRL_RESET;
            nint_reg_p          <= NINT_RESET;
            nfrac_reg_p         <= NFRAC_RESET;
            step_reg_p          <= SSC_STEP_RESET;
            cal_p               <= CAL_RESET;
            apply_toggle_p      <= 1'b0;
            start_p             <= CTRL_RESET[CTRL_START_LSB];
            auto_relock_p       <= CTRL_RESET[CTRL_AUTO_RELOCK_LSB];
            ssc_en_p            <= CTRL_RESET[CTRL_SSC_EN_LSB];
            nint_p              <= NINT_RESET[NINT_NINT_LSB +: NINT_NINT_WIDTH];
            nfrac_p             <= NFRAC_RESET[NFRAC_NFRAC_LSB +: NFRAC_NFRAC_WIDTH];
            step_p              <= SSC_STEP_RESET[SSC_STEP_STEP_LSB +: SSC_STEP_STEP_WIDTH];
            g_p                 <= CAL_RESET[CAL_G_LSB +: CAL_G_WIDTH];
            unlock_sticky_p     <= 1'b0;
            unlock_event_last_p <= 1'b0;
        end else begin
            unlock_event_last_p <= unlock_event_p;
            if (unlock_event_p != unlock_event_last_p)
                unlock_sticky_p <= 1'b1;

            if (write_p) begin
                case (paddr)
                    CTRL_OFFSET: begin
                        ctrl_p         <= pwdata & CTRL_WRITE_MASK;
                        apply_toggle_p <= ~apply_toggle_p;
                        start_p        <= pwdata[CTRL_START_LSB];
                        auto_relock_p  <= pwdata[CTRL_AUTO_RELOCK_LSB];
                        ssc_en_p       <= pwdata[CTRL_SSC_EN_LSB];
                        nint_p         <= nint_reg_p[NINT_NINT_LSB +: NINT_NINT_WIDTH];
                        nfrac_p        <= nfrac_reg_p[NFRAC_NFRAC_LSB +: NFRAC_NFRAC_WIDTH];
                        step_p         <= step_reg_p[SSC_STEP_STEP_LSB +: SSC_STEP_STEP_WIDTH];
                        g_p            <= cal_p[CAL_G_LSB +: CAL_G_WIDTH];
                    end
                    NINT_OFFSET:     nint_reg_p  <= pwdata & NINT_WRITE_MASK;
                    NFRAC_OFFSET:    nfrac_reg_p <= pwdata & NFRAC_WRITE_MASK;
                    SSC_STEP_OFFSET: step_reg_p  <= pwdata & SSC_STEP_WRITE_MASK;
                    CAL_OFFSET:      cal_p       <= pwdata & CAL_WRITE_MASK;
                    STATUS_OFFSET: begin
                        if (pwdata[STATUS_LOL_LSB] && unlock_event_p == unlock_event_last_p)
                            unlock_sticky_p <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read
    logic [3:0]  status_state_p;
    logic        status_lock_p;
    logic        status_cal_range_p;
    logic        status_cal_lock_p;
    logic [3:0]  status_band_p;
    logic [2:0]  status_trim_p;
    logic [10:0] status_c_lo_p;
    logic [10:0] status_c_hi_p;
    logic [9:0]  status_search_p;
    logic        apply_busy_p;
    logic [31:0] status_word_p;
    logic [31:0] count_word_p;

    assign {status_state_p, status_lock_p, status_cal_range_p, status_cal_lock_p, status_band_p,
            status_trim_p, status_c_lo_p, status_c_hi_p, status_search_p} = status_p;
    assign apply_busy_p = (ack_p[1] != apply_toggle_p) || (ack_p[0] != apply_toggle_p);

    always_comb begin
        status_word_p = '0;
        status_word_p[STATUS_STATE_LSB +: STATUS_STATE_WIDTH] = status_state_p;
        status_word_p[STATUS_LOCK_LSB]        = status_lock_p;
        status_word_p[STATUS_LOL_LSB]         = unlock_sticky_p;
        status_word_p[STATUS_REF_LOST_LSB]    = ref_stopped_p;
        status_word_p[STATUS_OSC_STOPPED_LSB] = osc_stopped_p;
        status_word_p[STATUS_CAL_RANGE_LSB]   = status_cal_range_p;
        status_word_p[STATUS_CAL_LOCK_LSB]    = status_cal_lock_p;
        status_word_p[STATUS_HOLDOVER_LSB]    = lost_p || status_state_p == STATE_HOLDOVER;
        status_word_p[STATUS_APPLY_BUSY_LSB]  = apply_busy_p;
        status_word_p[STATUS_BAND_LSB +: STATUS_BAND_WIDTH] = status_band_p;
        status_word_p[STATUS_TRIM_LSB +: STATUS_TRIM_WIDTH] = status_trim_p;

        count_word_p = '0;
        count_word_p[COUNT_C_LO_LSB +: COUNT_C_LO_WIDTH]     = status_c_lo_p;
        count_word_p[COUNT_C_HI_LSB +: COUNT_C_HI_WIDTH]     = status_c_hi_p;
        count_word_p[COUNT_SEARCH_LSB +: COUNT_SEARCH_WIDTH] = status_search_p;

        read_hit_p = 1'b1;
        case (paddr)
            CTRL_OFFSET:     prdata = ctrl_p;
            NINT_OFFSET:     prdata = nint_reg_p;
            NFRAC_OFFSET:    prdata = nfrac_reg_p;
            SSC_STEP_OFFSET: prdata = step_reg_p;
            CAL_OFFSET:      prdata = cal_p;
            STATUS_OFFSET:   prdata = status_word_p;
            COUNT_OFFSET:    prdata = count_word_p;
            default: begin
                prdata     = '0;
                read_hit_p = 1'b0;
            end
        endcase
    end

    // Flag an access outside the map
    assign pslverr = psel && penable && !read_hit_p;

endmodule
