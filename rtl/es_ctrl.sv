// Synthesiser control logic

`timescale 1ns / 1ps

module es_ctrl
    import es_regs_pkg::*;
(
    input  logic        ref_clk,
    input  logic        fdiv,
    input  logic        fdiv_half,
    input  logic        pclk,
    input  logic        presetn,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // analog controls
    output logic [3:0]  band,
    output logic [2:0]  trim,
    output logic        pre,
    output logic [1:0]  s,
    output logic        en,
    output logic        pfd_rst,
    output logic        gate_en,
    output logic [4:0]  p,
    output logic        lock
);

    localparam logic [4:0] NINT_DEFAULT = NINT_RESET[4:0];

    // domain resets
    logic rst_ref, rst_fb, rst_fh, rst_p;

    es_reset_sync reset_ref (.clk(ref_clk),   .presetn(presetn), .rst(rst_ref));
    es_reset_sync reset_fb  (.clk(fdiv),      .presetn(presetn), .rst(rst_fb));
    es_reset_sync reset_fh  (.clk(fdiv_half), .presetn(presetn), .rst(rst_fh));
    es_reset_sync reset_p   (.clk(pclk),      .presetn(presetn), .rst(rst_p));

    // registers
    logic        apply_toggle_p, start_p, auto_relock_p, ssc_en_p;
    logic [4:0]  nint_p;
    logic [23:0] nfrac_p;
    logic [15:0] step_p;
    logic [9:0]  g_p;
    logic        apply_ack_ref, apply_ack_fb;
    logic        ref_stopped_p, osc_stopped_p;

    state_t      state_ref;
    logic [3:0]  band_ref;
    logic [2:0]  trim_ref;
    logic        pre_ref, en_ref, pfd_rst_ref, gate_ref, lock_ref;
    logic [1:0]  s_ref;
    logic        gain_mode_ref, mash_run_ref, arm_ref, release_ref, pause_arm_ref, lockdet_enable_ref;
    logic        unlock_event_ref, cal_range_ref, cal_lock_ref;
    logic [10:0] c_lo_ref, c_hi_ref;
    logic [9:0]  search_count_ref;
    logic        ratio_taken_ref;

    logic        hold_fb, hold_fh, slip_fb, lost_fb, pause_fb;

    es_regs regs (
        .pclk            (pclk),
        .rst_p           (rst_p),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .apply_toggle_p  (apply_toggle_p),
        .start_p         (start_p),
        .auto_relock_p   (auto_relock_p),
        .ssc_en_p        (ssc_en_p),
        .nint_p          (nint_p),
        .nfrac_p         (nfrac_p),
        .step_p          (step_p),
        .g_p             (g_p),
        .apply_ack_ref   (apply_ack_ref),
        .apply_ack_fb    (apply_ack_fb),
        .state_ref       (state_ref),
        .lock_ref        (lock),
        .cal_range_ref   (cal_range_ref),
        .cal_lock_ref    (cal_lock_ref),
        .band_ref        (band_ref),
        .trim_ref        (trim_ref),
        .c_lo_ref        (c_lo_ref),
        .c_hi_ref        (c_hi_ref),
        .search_count_ref(search_count_ref),
        .unlock_event_ref(unlock_event_ref),
        .lost_fb         (lost_fb),
        .ref_stopped_p   (ref_stopped_p),
        .osc_stopped_p   (osc_stopped_p)
    );

    // configuration into the ref domain
    logic        start_ref, auto_relock_ref;
    logic [4:0]  nint_ref;
    logic [23:0] nfrac_ref;
    logic [9:0]  g_ref;

    es_apply #(
        .WIDTH(41),
        .RESET({CTRL_RESET[CTRL_START_LSB], CTRL_RESET[CTRL_AUTO_RELOCK_LSB], NINT_DEFAULT,
                NFRAC_RESET[23:0], CAL_RESET[9:0]})
    ) apply_ref (
        .clk   (ref_clk),
        .rst   (rst_ref),
        .toggle(apply_toggle_p),
        .held  ({start_p, auto_relock_p, nint_p, nfrac_p, g_p}),
        .data  ({start_ref, auto_relock_ref, nint_ref, nfrac_ref, g_ref}),
        .ack   (apply_ack_ref)
    );

    // Pass the apply on to the fdiv domain once the sequencer has taken the ratio
    // A ratio outside the band's window thus reaches the modulator only after the gate has closed.
    logic apply_toggle_fb_ref;

    always_ff @(posedge ref_clk or posedge rst_ref) begin
        if (rst_ref)
            apply_toggle_fb_ref <= 1'b0;
        else if (ratio_taken_ref)
            apply_toggle_fb_ref <= apply_ack_ref;
    end

    // configuration into the fdiv domain
    logic        ssc_en_fb;
    logic [4:0]  nint_fb;
    logic [23:0] nfrac_fb;
    logic [15:0] step_fb;

    es_apply #(
        .WIDTH(46),
        .RESET({CTRL_RESET[CTRL_SSC_EN_LSB], NINT_DEFAULT, NFRAC_RESET[23:0], SSC_STEP_RESET[15:0]})
    ) apply_fb (
        .clk   (fdiv),
        .rst   (rst_fb),
        .toggle(apply_toggle_fb_ref),
        .held  ({ssc_en_p, nint_p, nfrac_p, step_p}),
        .data  ({ssc_en_fb, nint_fb, nfrac_fb, step_fb}),
        .ack   (apply_ack_fb)
    );

    // fdiv cycle count in the ref domain
    logic [15:0] count_fb_ref;

    es_gray gray (
        .fdiv     (fdiv),
        .rst_fb   (rst_fb),
        .ref_clk  (ref_clk),
        .rst_ref  (rst_ref),
        .count_ref(count_fb_ref)
    );

    // detector flags into the ref domain
    logic slip_ref, lost_ref, hold_ref, pause_ref;

    es_sync2 #(.WIDTH(4)) sync_flags (
        .clk(ref_clk),
        .rst(rst_ref),
        .d  ({slip_fb, lost_fb, hold_fb, pause_fb}),
        .q  ({slip_ref, lost_ref, hold_ref, pause_ref})
    );

    // lock detector
    logic locked_ref, unlock_ref;

    es_lockdet #(
        .WINDOW (LOCK_WINDOW),
        .WINDOWS(LOCK_WINDOWS)
    ) lockdet (
        .ref_clk     (ref_clk),
        .rst_ref     (rst_ref),
        .enable_ref  (lockdet_enable_ref),
        .hold_ref    (hold_ref),
        .count_fb_ref(count_fb_ref),
        .locked_ref  (locked_ref),
        .lost_ref    (unlock_ref)
    );

    // sequencer
    es_seq seq (
        .ref_clk           (ref_clk),
        .rst_ref           (rst_ref),
        .start_ref         (start_ref),
        .auto_relock_ref   (auto_relock_ref),
        .nint_ref          (nint_ref),
        .nfrac_ref         (nfrac_ref),
        .g_ref             (g_ref),
        .count_fb_ref      (count_fb_ref),
        .locked_ref        (locked_ref),
        .unlock_ref        (unlock_ref),
        .slip_ref          (slip_ref),
        .lost_ref          (lost_ref),
        .hold_ref          (hold_ref),
        .pause_ref         (pause_ref),
        .state_ref         (state_ref),
        .band_ref          (band_ref),
        .trim_ref          (trim_ref),
        .pre_ref           (pre_ref),
        .s_ref             (s_ref),
        .en_ref            (en_ref),
        .pfd_rst_ref       (pfd_rst_ref),
        .gate_ref          (gate_ref),
        .lock_ref          (lock_ref),
        .gain_mode_ref     (gain_mode_ref),
        .mash_run_ref      (mash_run_ref),
        .arm_ref           (arm_ref),
        .release_ref       (release_ref),
        .pause_arm_ref     (pause_arm_ref),
        .lockdet_enable_ref(lockdet_enable_ref),
        .unlock_event_ref  (unlock_event_ref),
        .cal_range_ref     (cal_range_ref),
        .cal_lock_ref      (cal_lock_ref),
        .c_lo_ref          (c_lo_ref),
        .c_hi_ref          (c_hi_ref),
        .search_count_ref  (search_count_ref),
        .ratio_taken_ref   (ratio_taken_ref)
    );

    // missing-edge detector
    es_missing_edge missing_edge (
        .ref_clk      (ref_clk),
        .rst_ref      (rst_ref),
        .fdiv         (fdiv),
        .rst_fb       (rst_fb),
        .fdiv_half    (fdiv_half),
        .rst_fh       (rst_fh),
        .arm_ref      (arm_ref),
        .release_ref  (release_ref),
        .pause_arm_ref(pause_arm_ref),
        .hold_fb      (hold_fb),
        .hold_fh      (hold_fh),
        .slip_fb      (slip_fb),
        .lost_fb      (lost_fb),
        .pause_fb     (pause_fb)
    );

    // divider mode into the fdiv domain
    // The two bits may cross one fdiv cycle apart; every change falls in a settling interval.
    logic gain_mode_fb, mash_run_fb, mash_run_last_fb;

    es_sync2 #(.WIDTH(2)) sync_mode (
        .clk(fdiv),
        .rst(rst_fb),
        .d  ({gain_mode_ref, mash_run_ref}),
        .q  ({gain_mode_fb, mash_run_fb})
    );

    // spread triangle and effective ratio
    logic [27:0] offset_fb;
    logic [28:0] n_effective_fb;

    es_triangle triangle (
        .fdiv     (fdiv),
        .rst_fb   (rst_fb),
        .enable_fb(ssc_en_fb && mash_run_fb),
        .freeze_fb(hold_fb),
        .step_fb  (step_fb),
        .offset_fb(offset_fb)
    );

    always_ff @(posedge fdiv or posedge rst_fb) begin
        if (rst_fb)
            n_effective_fb <= {NINT_DEFAULT, 24'd0};
        else
            n_effective_fb <= {nint_fb, nfrac_fb} - {1'b0, offset_fb};
    end

    // modulator, held in reset until the loop closes
    logic              mash_rst_fb;
    // The modulator's y output is for its own testbench
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [3:0] mash_y_fb;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]        mash_p_fb;

    assign mash_rst_fb = rst_fb || !mash_run_fb;

    es_mash #(.P_RESET(NINT_DEFAULT)) mash (
        .fdiv    (fdiv),
        .rst_fb  (mash_rst_fb),
        .nint_fb (n_effective_fb[28:24]),
        .nfrac_fb(n_effective_fb[23:0]),
        .y_fb    (mash_y_fb),
        .p_fb    (mash_p_fb)
    );

    // Choose the modulus, right after each fdiv edge
    // The modulator's first output after its release is its reset value, so it takes over one
    // cycle later.
    logic [4:0] p_fb;

    always_ff @(posedge fdiv or posedge rst_fb) begin
        if (rst_fb) begin
            p_fb             <= NINT_DEFAULT;
            mash_run_last_fb <= 1'b0;
        end else begin
            mash_run_last_fb <= mash_run_fb;
            if (gain_mode_fb)
                p_fb <= 5'(GAIN_MODULUS);
            else if (mash_run_fb && mash_run_last_fb)
                p_fb <= mash_p_fb;
            else
                p_fb <= nint_fb;
        end
    end

    // clock monitors in the pclk domain
    es_monitor monitor_ref (
        .clk      (ref_clk),
        .rst      (rst_ref),
        .pclk     (pclk),
        .rst_p    (rst_p),
        .stopped_p(ref_stopped_p)
    );

    es_monitor monitor_fb (
        .clk      (fdiv),
        .rst      (rst_fb),
        .pclk     (pclk),
        .rst_p    (rst_p),
        .stopped_p(osc_stopped_p)
    );

    // Outputs; the detector's holds act without a reference clock
    logic hold;

    assign hold    = hold_fb || hold_fh;
    assign band    = band_ref;
    assign trim    = trim_ref;
    assign pre     = pre_ref;
    assign s       = s_ref;
    assign en      = en_ref && !hold;
    assign pfd_rst = pfd_rst_ref || hold;
    assign gate_en = gate_ref && !hold;
    assign p       = p_fb;
    assign lock    = lock_ref && !hold;

endmodule
