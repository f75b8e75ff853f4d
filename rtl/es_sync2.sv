// Two-flop synchroniser

`timescale 1ns / 1ps

module es_sync2 #(
    parameter int   WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    // Each bit is synchronised on its own: a bus must be Gray coded, held or filtered by the reader
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            meta <= RESET;
            q    <= RESET;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule
