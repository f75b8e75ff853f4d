// Divider cycle counter

`timescale 1ns / 1ps

module es_gray (
    input  logic        fdiv,
    input  logic        rst_fb,
    input  logic        ref_clk,
    input  logic        rst_ref,
    output logic [15:0] count_ref
);

    logic [15:0] binary_fb;
    logic [15:0] binary_next_fb;
    logic [15:0] gray_fb;
    logic [15:0] gray_ref;
    logic [15:0] decoded_ref;

    // Count fdiv cycles; the Gray code comes straight from a register, so one bit moves an edge
    assign binary_next_fb = binary_fb + 16'd1;

    always_ff @(posedge fdiv or posedge rst_fb) begin
        if (rst_fb) begin
            binary_fb <= '0;
            gray_fb   <= '0;
        end else begin
            binary_fb <= binary_next_fb;
            gray_fb   <= binary_next_fb ^ (binary_next_fb >> 1);
        end
    end

    // Synchronise into the ref domain
    es_sync2 #(.WIDTH(16)) sync_gray (
        .clk(ref_clk),
        .rst(rst_ref),
        .d  (gray_fb),
        .q  (gray_ref)
    );

    // Decode to binary
    for (genvar i = 0; i < 16; i++) begin : decode
        assign decoded_ref[i] = ^gray_ref[15:i];
    end

    always_ff @(posedge ref_clk or posedge rst_ref) begin
        if (rst_ref)
            count_ref <= '0;
        else
            count_ref <= decoded_ref;
    end

endmodule
