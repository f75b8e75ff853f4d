// Reset synchroniser

`timescale 1ns / 1ps

module es_reset_sync (
    input  logic clk,
    input  logic presetn,
    output logic rst
);

    logic meta;

    // Assert at once, release on the second clock edge
    always_ff @(posedge clk or negedge presetn) begin
        if (!presetn) begin
            meta <= 1'b1;
            rst  <= 1'b1;
        end else begin
            meta <= 1'b0;
            rst  <= meta;
        end
    end

endmodule
