// Clock activity monitor

`timescale 1ns / 1ps

module es_monitor (
    input  logic clk,
    input  logic rst,
    input  logic pclk,
    input  logic rst_p,
    output logic stopped_p
);

    logic [3:0] divider;
    logic       divided_p;
    logic       divided_last_p;
    logic [5:0] quiet_p;

    // Divide by 16 in the watched domain, so that pclk cannot alias a raw toggle to a constant
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            divider <= '0;
        else
            divider <= divider + 4'd1;
    end

    es_sync2 sync_divided (
        .clk(pclk),
        .rst(rst_p),
        .d  (divider[3]),
        .q  (divided_p)
    );

    // Count pclk cycles without a change; 32 of them flag a stopped clock
    always_ff @(posedge pclk or posedge rst_p) begin
        if (rst_p) begin
            divided_last_p <= 1'b0;
            quiet_p        <= '0;
            stopped_p      <= 1'b0;
        end else begin
            divided_last_p <= divided_p;
            if (divided_p != divided_last_p)
                quiet_p <= '0;
            else if (!quiet_p[5])
                quiet_p <= quiet_p + 6'd1;
            stopped_p <= quiet_p[5];
        end
    end

endmodule
