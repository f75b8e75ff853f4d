// Configuration capture on an apply toggle

`timescale 1ns / 1ps

module es_apply #(
    parameter int   WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst,
    input  logic             toggle,
    input  logic [WIDTH-1:0] held,
    output logic [WIDTH-1:0] data,
    output logic             ack
);

    logic toggle_sync;

    // Synchronise the toggle; the held data stays still until the acknowledgement returns
    es_sync2 sync_toggle (
        .clk(clk),
        .rst(rst),
        .d  (toggle),
        .q  (toggle_sync)
    );

    // Capture on each change and acknowledge with the toggle's new level
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            data <= RESET;
            ack  <= 1'b0;
        end else if (toggle_sync != ack) begin
            data <= held;
            ack  <= toggle_sync;
        end
    end

endmodule
