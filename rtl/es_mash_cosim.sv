// MASH for ngspice d_cosim

`timescale 1ps / 1ps

// One input and one output vector, because the Icarus shim orders separate ports its own way.
// The shim maps the first node of a d_cosim port list to the top bit (in[30], out[4]) and
// carries at most 32 bits a port.
module es_mash_cosim (
    input  logic [30:0] in,
    output logic [4:0]  out
);

    logic signed [3:0] y_fb;

    es_mash mash (
        .fdiv    (in[29]),
        .rst_fb  (in[30]),
        .nint_fb (in[28:24]),
        .nfrac_fb(in[23:0]),
        .y_fb    (y_fb),
        .p_fb    (out)
    );

endmodule
