// Spread triangle generator

`timescale 1ns / 1ps

module es_triangle (
    input  logic        fdiv,
    input  logic        rst_fb,
    input  logic        enable_fb,
    input  logic        freeze_fb,
    input  logic [15:0] step_fb,
    output logic [27:0] offset_fb
);

    logic [12:0] phase_fb;
    logic [15:0] step_run_fb;

    // Step up for 4096 cycles, down for 4096
    // Enable, disable and a new step are taken only at phase 0, where the offset is zero, so the
    // triangle always closes on zero.
    always_ff @(posedge fdiv or posedge rst_fb) begin
        if (rst_fb) begin
            phase_fb    <= '0;
            step_run_fb <= '0;
            offset_fb   <= '0;
        end else if (!freeze_fb) begin
            if (phase_fb == 13'd0) begin
                step_run_fb <= step_fb;
                if (enable_fb) begin
                    phase_fb  <= 13'd1;
                    offset_fb <= {12'd0, step_fb};
                end else begin
                    offset_fb <= '0;
                end
            end else begin
                phase_fb <= phase_fb + 13'd1;
                if (!phase_fb[12])
                    offset_fb <= offset_fb + {12'd0, step_run_fb};
                else
                    offset_fb <= offset_fb - {12'd0, step_run_fb};
            end
        end
    end

endmodule
