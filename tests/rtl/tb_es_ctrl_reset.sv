// Control logic reset test

`timescale 1ns / 1ps

module tb_es_ctrl_reset;

    import es_regs_pkg::*;

    logic        ref_clk = 1'b0;
    logic        fdiv = 1'b0;
    logic        fdiv_half;
    logic        pclk = 1'b0;
    logic        presetn = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [3:0]  band;
    logic [2:0]  trim;
    logic        pre;
    logic [1:0]  s;
    logic        en;
    logic        pfd_rst;
    logic        gate_en;
    logic [4:0]  p;
    logic        lock;

    logic        fdiv_running = 1'b1;
    int          passed = 0;
    int          failed = 0;
    int          reset_unknowns = 0;
    logic        last_error = 1'b0;

    es_ctrl dut (.*);

    // Clocks: 250 MHz reference, 100 MHz APB, fdiv at 250 MHz while running
    always #2.0 ref_clk = ~ref_clk;
    always #5.0 pclk = ~pclk;
    always #1.9 if (fdiv_running) fdiv = ~fdiv;

    // Divider tap, half a division cycle after fdiv
    assign fdiv_half = ~fdiv;

    // Count output bits that are X or Z
    function automatic int unknown_bits();
        logic [52:0] outputs;
        int count = 0;
        outputs = {prdata, pready, pslverr, band, trim, pre, s, en, pfd_rst, gate_en, p, lock};
        for (int i = 0; i < 53; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic check_known(input string name);
        int unknowns = unknown_bits();
        reset_unknowns += unknowns;
        if (unknowns == 0) begin
            passed++;
            $display("ok   %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %0d unknown output bits", name, unknowns);
        end
    endtask

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) begin
            passed++;
            $display("ok   %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // APB read and write, driven on the falling pclk edge
    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(negedge pclk);
        psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(negedge pclk);
        penable = 1'b1;
        @(posedge pclk);
        data = prdata;
        last_error = pslverr;
        @(negedge pclk);
        psel = 1'b0; penable = 1'b0;
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(negedge pclk);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge pclk);
        penable = 1'b1;
        @(negedge pclk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic check_safe(input string name);
        check({name, ": gate closed, pump off, PFD reset, no lock"},
              gate_en === 1'b0 && en === 1'b0 && pfd_rst === 1'b1 && lock === 1'b0);
    endtask

    initial begin
        logic [31:0] data;

        // Run the clocks with every register unknown, then assert reset
        #23.3;
        presetn = 1'b0;
        #0.5;
        check_known("outputs defined 0.5 ns after reset asserts");
        check_safe("in reset");
        #200;
        check_known("outputs defined in reset");

        // Release and look again at several points
        presetn = 1'b1;
        #1;
        check_known("outputs defined at release");
        #50;
        check_known("outputs defined 50 ns after release");
        check_safe("after release");
        check("p at the reset ratio", p === NINT_RESET[4:0]);
        check("precharge on at V_mid", pre === 1'b1 && s === 2'b01);
        #1000;
        check_known("outputs defined 1 us after release");

        // Read every register's reset value
        apb_read(CTRL_OFFSET, data);
        check("CTRL reset value", data === CTRL_RESET);
        apb_read(NINT_OFFSET, data);
        check("NINT reset value", data === NINT_RESET);
        apb_read(NFRAC_OFFSET, data);
        check("NFRAC reset value", data === NFRAC_RESET);
        apb_read(SSC_STEP_OFFSET, data);
        check("SSC_STEP reset value", data === SSC_STEP_RESET);
        apb_read(CAL_OFFSET, data);
        check("CAL reset value", data === CAL_RESET);
        apb_read(STATUS_OFFSET, data);
        check($sformatf("STATUS reset value (%h)", data), data === STATUS_RESET);
        apb_read(COUNT_OFFSET, data);
        check("COUNT reset value", data === COUNT_RESET);
        check("no bus error on a mapped read", last_error === 1'b0);
        apb_read(8'hFC, data);
        check_known("outputs defined after an unmapped read");
        check("bus error on an unmapped read", last_error === 1'b1 && data === 32'd0);

        // Start, then reset in the middle of the search
        apb_write(CTRL_OFFSET, 32'h1);
        apb_read(STATUS_OFFSET, data);
        check("APPLY_BUSY right after the CTRL write", data[STATUS_APPLY_BUSY_LSB] === 1'b1);
        #200;
        apb_read(STATUS_OFFSET, data);
        check("APPLY_BUSY clear once both domains took it", data[STATUS_APPLY_BUSY_LSB] === 1'b0);
        #3000;
        check_known("outputs defined while searching");
        presetn = 1'b0;
        #0.5;
        check_known("outputs defined 0.5 ns into a second reset");
        check_safe("second reset");
        #100;
        presetn = 1'b1;
        #500;
        check_known("outputs defined after the second release");
        apb_read(STATUS_OFFSET, data);
        check("STATUS back to RESET", data[STATUS_STATE_LSB +: STATUS_STATE_WIDTH] === STATE_RESET);

        // Reset with the divider stopped: its domain stays in reset with defined outputs
        fdiv_running = 1'b0;
        presetn = 1'b0;
        #100;
        presetn = 1'b1;
        #1000;
        check_known("outputs defined with fdiv stopped");
        check("p defined with fdiv stopped", p === NINT_RESET[4:0]);
        apb_read(STATUS_OFFSET, data);
        check("OSC_STOPPED with fdiv stopped", data[STATUS_OSC_STOPPED_LSB] === 1'b1);

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
