// Reference edge sampler

`timescale 1ns / 1ps

module es_edge_sample #(
    parameter bit FALLING = 1'b1
) (
    input  logic ref_clk,
    input  logic rst_ref,
    input  logic clk,
    input  logic rst,
    output logic changed
);

    logic [1:0] edges_ref;
    logic [1:0] sample;

    // Count reference edges of one direction in a 2-bit Gray code
    // A single toggle aliases to "no edge" when clk runs at exactly half the reference, as fdiv can in
    // SEARCH; modulo 4 it takes clk at a quarter of the reference, below any band's reach.
    if (FALLING) begin : falling
        always_ff @(negedge ref_clk or posedge rst_ref) begin
            if (rst_ref)
                edges_ref <= 2'b00;
            else
                edges_ref <= {edges_ref[0], ~edges_ref[1]};
        end
    end else begin : rising
        always_ff @(posedge ref_clk or posedge rst_ref) begin
            if (rst_ref)
                edges_ref <= 2'b00;
            else
                edges_ref <= {edges_ref[0], ~edges_ref[1]};
        end
    end

    // Sample the code on each clk edge
    // This crossing has one flop, not two: in lock the counted edges lie half a period from the clk
    // edge, and a second flop would let the pump run one more period on a stopped reference. One bit
    // changes an edge, so a late sample reads the old or the new code, and out of lock it can only
    // raise a hold that the watch then releases.
    assign changed = edges_ref != sample;

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            sample <= 2'b00;
        else
            sample <= edges_ref;
    end

endmodule
