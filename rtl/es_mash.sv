// MASH 1-1-1 modulator

`timescale 1ns / 1ps

module es_mash #(
    parameter logic [4:0] P_RESET = 5'd20
) (
    input  logic              fdiv,
    input  logic              rst_fb,
    input  logic [4:0]        nint_fb,
    input  logic [23:0]       nfrac_fb,
    output logic signed [3:0] y_fb,
    output logic [4:0]        p_fb
);

    logic [23:0] acc1_fb, acc2_fb, acc3_fb;
    logic [23:0] sum1_fb, sum2_fb, sum3_fb;
    logic        carry1_fb, carry2_fb, carry3_fb;
    logic        carry1_d1_fb, carry1_d2_fb;
    logic        carry2_d1_fb, carry2_d2_fb;
    logic        carry3_d1_fb, carry3_d2_fb;
    logic signed [3:0] y_next_fb;
    logic [4:0]  p_next_fb;

    // Add in each stage
    // Stage k adds the registered accumulator of stage k-1, so every path holds one
    // 24-bit adder. The carries are realigned below by the delays this pipelining adds.
    assign {carry1_fb, sum1_fb} = {1'b0, acc1_fb} + {1'b0, nfrac_fb};
    assign {carry2_fb, sum2_fb} = {1'b0, acc2_fb} + {1'b0, acc1_fb};
    assign {carry3_fb, sum3_fb} = {1'b0, acc3_fb} + {1'b0, acc2_fb};

    // Cancel the first two stages' error
    // y = c1 z^-2 + c2 (1 - z^-1) z^-1 + c3 (1 - z^-1)^2
    assign y_next_fb = $signed({3'b000, carry1_d2_fb})
                     + $signed({3'b000, carry2_d1_fb}) - $signed({3'b000, carry2_d2_fb})
                     + $signed({3'b000, carry3_fb}) - $signed({2'b00, carry3_d1_fb, 1'b0})
                     + $signed({3'b000, carry3_d2_fb});

    // Add the integer part modulo 32
    assign p_next_fb = nint_fb + {y_next_fb[3], y_next_fb};

    // Register the state and the modulus
    always_ff @(posedge fdiv or posedge rst_fb) begin
        if (rst_fb) begin
            acc1_fb       <= '0;
            acc2_fb       <= '0;
            acc3_fb       <= '0;
            carry1_d1_fb  <= 1'b0;
            carry1_d2_fb  <= 1'b0;
            carry2_d1_fb  <= 1'b0;
            carry2_d2_fb  <= 1'b0;
            carry3_d1_fb  <= 1'b0;
            carry3_d2_fb  <= 1'b0;
            y_fb          <= '0;
            p_fb          <= P_RESET;
        end else begin
            acc1_fb       <= sum1_fb;
            acc2_fb       <= sum2_fb;
            acc3_fb       <= sum3_fb;
            carry1_d1_fb  <= carry1_fb;
            carry1_d2_fb  <= carry1_d1_fb;
            carry2_d1_fb  <= carry2_fb;
            carry2_d2_fb  <= carry2_d1_fb;
            carry3_d1_fb  <= carry3_fb;
            carry3_d2_fb  <= carry3_d1_fb;
            y_fb          <= y_next_fb;
            p_fb          <= p_next_fb;
        end
    end

endmodule
