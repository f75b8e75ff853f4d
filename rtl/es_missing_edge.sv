// Missing reference edge detector

`timescale 1ns / 1ps

module es_missing_edge (
    input  logic ref_clk,
    input  logic rst_ref,
    input  logic fdiv,
    input  logic rst_fb,
    input  logic fdiv_half,
    input  logic rst_fh,
    input  logic arm_ref,
    input  logic release_ref,
    input  logic pause_arm_ref,
    output logic hold_fb,
    output logic hold_fh,
    output logic slip_fb,
    output logic lost_fb,
    output logic pause_fb
);

    typedef enum logic [2:0] {
        IDLE,
        WATCH,
        SLIP,
        LOST,
        RELEASE
    } watch_t;

    logic       changed_fb;
    logic       arm_fb;
    logic       armed_fb;
    logic       release_fb;
    logic       pause_arm_fb;
    logic       miss_fb;
    logic       seen_fb;
    logic [1:0] periods_fb;
    logic [2:0] quiet_fb;
    watch_t     watch_fb;
    logic       rose_fh;
    logic       arm_fh;
    logic       armed_fh;
    logic       taken_fh;

    // Levels from the ref domain
    es_sync2 #(.WIDTH(3)) sync_levels (
        .clk(fdiv),
        .rst(rst_fb),
        .d  ({arm_ref, release_ref, pause_arm_ref}),
        .q  ({arm_fb, release_fb, pause_arm_fb})
    );

    // Falling reference edges, sampled on each fdiv edge
    es_edge_sample #(.FALLING(1'b1)) falling_edges (
        .ref_clk(ref_clk),
        .rst_ref(rst_ref),
        .clk    (fdiv),
        .rst    (rst_fb),
        .changed(changed_fb)
    );

    // Rising reference edges, sampled on the divider's half-cycle tap
    // In lock fdiv rises with the reference, so a missing rising edge shows here half a period after it.
    es_edge_sample #(.FALLING(1'b0)) rising_edges (
        .ref_clk(ref_clk),
        .rst_ref(rst_ref),
        .clk    (fdiv_half),
        .rst    (rst_fh),
        .changed(rose_fh)
    );

    es_sync2 #(.WIDTH(2)) sync_half (
        .clk(fdiv_half),
        .rst(rst_fh),
        .d  ({arm_ref, hold_fb}),
        .q  ({arm_fh, taken_fh})
    );

    // Hold at the first tap edge without a rising reference edge
    // The flag stays up until the watch below holds too, so that the hold has no gap between the two.
    always_ff @(posedge fdiv_half or posedge rst_fh) begin
        if (rst_fh) begin
            armed_fh <= 1'b0;
            hold_fh  <= 1'b0;
        end else begin
            armed_fh <= arm_fh;
            if (!arm_fh || taken_fh)
                hold_fh <= 1'b0;
            else if (armed_fh && !rose_fh)
                hold_fh <= 1'b1;
        end
    end

    es_sync2 sync_miss (
        .clk(fdiv),
        .rst(rst_fb),
        .d  (hold_fh),
        .q  (miss_fb)
    );

    // Hold at the first fdiv edge without a falling reference edge, or on a miss at the tap, then watch
    // four periods
    always_ff @(posedge fdiv or posedge rst_fb) begin
        if (rst_fb) begin
            watch_fb   <= IDLE;
            armed_fb   <= 1'b0;
            seen_fb    <= 1'b0;
            periods_fb <= '0;
            hold_fb    <= 1'b0;
            slip_fb    <= 1'b0;
            lost_fb    <= 1'b0;
        end else begin
            armed_fb <= arm_fb;
            if (!arm_fb) begin
                watch_fb <= IDLE;
                hold_fb  <= 1'b0;
                slip_fb  <= 1'b0;
                lost_fb  <= 1'b0;
            end else begin
                case (watch_fb)
                    IDLE: begin
                        if (armed_fb && (!changed_fb || miss_fb)) begin
                            watch_fb   <= WATCH;
                            hold_fb    <= 1'b1;
                            seen_fb    <= 1'b0;
                            periods_fb <= '0;
                        end
                    end
                    WATCH: begin
                        periods_fb <= periods_fb + 2'd1;
                        seen_fb    <= seen_fb | changed_fb;
                        if (periods_fb == 2'd3) begin
                            // Reference running: a cycle slip; silent: the reference is lost
                            if (seen_fb || changed_fb) begin
                                watch_fb <= SLIP;
                                slip_fb  <= 1'b1;
                            end else begin
                                watch_fb <= LOST;
                                lost_fb  <= 1'b1;
                            end
                        end
                    end
                    SLIP, LOST: begin
                        if (release_fb) begin
                            watch_fb <= RELEASE;
                            hold_fb  <= 1'b0;
                            slip_fb  <= 1'b0;
                            lost_fb  <= 1'b0;
                        end
                    end
                    RELEASE: begin
                        if (!release_fb)
                            watch_fb <= IDLE;
                    end
                    default: watch_fb <= IDLE;
                endcase
            end
        end
    end

    // Flag a pause of 8 fdiv edges without a reference edge while counting (sticky until disarmed)
    always_ff @(posedge fdiv or posedge rst_fb) begin
        if (rst_fb) begin
            quiet_fb <= '0;
            pause_fb <= 1'b0;
        end else if (!pause_arm_fb) begin
            quiet_fb <= '0;
            pause_fb <= 1'b0;
        end else if (changed_fb) begin
            quiet_fb <= '0;
        end else if (quiet_fb == 3'd7) begin
            pause_fb <= 1'b1;
        end else begin
            quiet_fb <= quiet_fb + 3'd1;
        end
    end

endmodule
