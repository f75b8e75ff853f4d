// Lock detector

`timescale 1ns / 1ps

module es_lockdet #(
    parameter int WINDOW  = 32,
    parameter int WINDOWS = 8,
    parameter int CONFIRM = 4
) (
    input  logic        ref_clk,
    input  logic        rst_ref,
    input  logic        enable_ref,
    input  logic        hold_ref,
    input  logic [15:0] count_fb_ref,
    output logic        locked_ref,
    output logic        lost_ref
);

    logic [15:0] ref_count_ref;
    logic [15:0] difference_ref;
    logic [15:0] first_ref;
    logic [15:0] anchor_ref;
    logic [15:0] move_ref;
    logic [4:0]  window_timer_ref;
    logic [3:0]  windows_ref;
    logic        low_ref;
    logic        high_ref;
    logic [2:0]  confirm_ref;
    logic        pending_ref;
    logic        window_end_ref;

    // fdiv cycles minus ref cycles; constant to +-1 while phase locked
    assign difference_ref = count_fb_ref - ref_count_ref;
    assign window_end_ref = window_timer_ref == 5'(WINDOW - 1);
    assign move_ref = difference_ref - (locked_ref ? anchor_ref : first_ref);

    always_ff @(posedge ref_clk or posedge rst_ref) begin
        if (rst_ref) begin
            ref_count_ref    <= '0;
            window_timer_ref <= '0;
            windows_ref      <= '0;
            first_ref        <= '0;
            anchor_ref       <= '0;
            low_ref          <= 1'b0;
            high_ref         <= 1'b0;
            locked_ref       <= 1'b0;
            pending_ref      <= 1'b0;
            confirm_ref      <= '0;
            lost_ref         <= 1'b0;
        end else begin
            ref_count_ref <= ref_count_ref + 16'd1;
            lost_ref      <= 1'b0;
            window_timer_ref <= window_end_ref ? 5'd0 : window_timer_ref + 5'd1;

            if (!enable_ref) begin
                windows_ref <= '0;
                locked_ref  <= 1'b0;
                pending_ref <= 1'b0;
            end else if (window_end_ref) begin
                if (windows_ref == 4'd0) begin
                    // Start a run of windows at this difference
                    first_ref   <= difference_ref;
                    low_ref     <= 1'b0;
                    high_ref    <= 1'b0;
                    windows_ref <= 4'd1;
                end else if (!locked_ref) begin
                    // Qualify: every window within one count of the others
                    if (move_ref == 16'd0 || (move_ref == 16'hffff && !high_ref) || (move_ref == 16'd1 && !low_ref)) begin
                        low_ref  <= low_ref  | (move_ref == 16'hffff);
                        high_ref <= high_ref | (move_ref == 16'd1);
                        if (windows_ref == 4'(WINDOWS)) begin
                            locked_ref <= 1'b1;
                            anchor_ref <= first_ref;
                        end else begin
                            windows_ref <= windows_ref + 4'd1;
                        end
                    end else begin
                        windows_ref <= 4'd0;
                    end
                end else if (move_ref != 16'd0 && move_ref != 16'd1 && move_ref != 16'hffff) begin
                    // Moved by 2 or more from the value at lock
                    pending_ref <= 1'b1;
                    confirm_ref <= '0;
                end
            end

            // Confirm a loss after the synchronisers catch up, unless a hold explains it
            // A stopped reference freezes this domain, so the first window after its return sees
            // the fdiv cycles of the pause before the hold arrives from the fdiv domain.
            if (enable_ref && pending_ref) begin
                if (hold_ref) begin
                    pending_ref <= 1'b0;
                    windows_ref <= 4'd0;
                    locked_ref  <= 1'b0;
                end else if (confirm_ref == 3'(CONFIRM)) begin
                    pending_ref <= 1'b0;
                    windows_ref <= 4'd0;
                    locked_ref  <= 1'b0;
                    lost_ref    <= 1'b1;
                end else begin
                    confirm_ref <= confirm_ref + 3'd1;
                end
            end
        end
    end

endmodule
