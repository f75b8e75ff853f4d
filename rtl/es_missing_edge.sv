// Missing reference edge detector

`timescale 1ns / 1ps

module es_missing_edge (
    input  logic ref_clk,
    input  logic rst_ref,
    input  logic fdiv,
    input  logic rst_fb,
    input  logic arm_ref,
    input  logic release_ref,
    input  logic pause_arm_ref,
    output logic hold_fb,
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

    logic [1:0] edges_ref;
    logic [1:0] sample_fb;
    logic       changed_fb;
    logic       arm_fb;
    logic       armed_fb;
    logic       release_fb;
    logic       pause_arm_fb;
    logic       seen_fb;
    logic [1:0] periods_fb;
    logic [2:0] quiet_fb;
    watch_t     watch_fb;

    // Count falling reference edges in a 2-bit Gray code
    // A single toggle aliases to "no edge" when fdiv runs at exactly half the reference, as it can in
    // SEARCH; modulo 4 it takes fdiv at a quarter of the reference, below any band's reach.
    always_ff @(negedge ref_clk or posedge rst_ref) begin
        if (rst_ref)
            edges_ref <= 2'b00;
        else
            edges_ref <= {edges_ref[0], ~edges_ref[1]};
    end

    // Levels from the ref domain
    es_sync2 #(.WIDTH(3)) sync_levels (
        .clk(fdiv),
        .rst(rst_fb),
        .d  ({arm_ref, release_ref, pause_arm_ref}),
        .q  ({arm_fb, release_fb, pause_arm_fb})
    );

    // Sample the edge code on each fdiv edge
    // The one crossing without two flops: in lock the falling reference edge lies half a period
    // from the fdiv edge, and a second flop would let the pump run one more period on a stopped
    // reference. Out of lock a late sample can only raise a hold that the watch then releases.
    assign changed_fb = edges_ref != sample_fb;

    always_ff @(posedge fdiv or posedge rst_fb) begin
        if (rst_fb)
            sample_fb <= 2'b00;
        else
            sample_fb <= edges_ref;
    end

    // Hold at the first fdiv edge without a reference edge, then watch four periods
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
                        if (armed_fb && !changed_fb) begin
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
