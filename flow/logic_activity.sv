// Control logic switching activity stimulus

`timescale 1ps / 1ps

module logic_activity;

    int unsigned period_ps = 4000;
    int unsigned cycles = 4096;
    int unsigned nint = 20;
    int unsigned nfrac = 0;
    int unsigned limit_cycles = 20000;
    string       vcd_file = "activity.vcd";

    logic        ref_clk = 1'b0;
    logic        fdiv = 1'b0;
    logic        fdiv_half = 1'b0;
    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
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

    es_ctrl dut (.*);

    // Reference at the given period, APB at 100 MHz
    always #(period_ps / 2) ref_clk = ~ref_clk;
    always #5000 pclk = ~pclk;

    // Testbench stand-in for the oscillator, divider and loop, so that the netlist reaches LOCKED
    // Open loop: fdiv = f(band, vctrl) / p with f = 3.4 GHz x 1.049^band x (1 + 0.3 (0.35 - vctrl)) and
    // vctrl at the precharge level, high for one oscillator period, and the tap p / 2 periods after it.
    // Pump on and PFD released: an ideal loop, fdiv a fixed 150 ps after each reference edge.
    real vctrl = 0.35;
    always @* begin
        if (pre)
            vctrl = (s == 2'b00) ? 0.225 : (s == 2'b10) ? 0.475 : 0.35;
    end

    function automatic real frequency(input logic [3:0] code, input real v);
        return 3.4e9 * (1.049 ** code) * (1.0 + 0.3 * (0.35 - v));
    endfunction

    always begin
        real high_ps;
        int  modulus;
        if (en === 1'b1 && pfd_rst === 1'b0) begin
            @(posedge ref_clk);
            #150;
            fdiv = 1'b1;
            fdiv_half = 1'b0;
            #200;
            fdiv = 1'b0;
            #(period_ps / 2 - 200);
            fdiv_half = 1'b1;
        end else begin
            high_ps = 1.0e12 / frequency(band === 4'bx ? 4'd8 : band, vctrl);
            modulus = (p === 5'bx) ? 20 : int'(p);
            fdiv = 1'b1;
            fdiv_half = 1'b0;
            #(high_ps);
            fdiv = 1'b0;
            #((modulus / 2 - 1) * high_ps);
            fdiv_half = 1'b1;
            #((modulus - modulus / 2) * high_ps);
        end
    end

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(negedge pclk);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge pclk);
        penable = 1'b1;
        @(negedge pclk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    // Count lock drops while recording
    logic recording = 1'b0;
    int   drops = 0;
    always @(negedge lock)
        if (recording)
            drops++;

    initial begin
        int waited;
        void'($value$plusargs("period_ps=%d", period_ps));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("nfrac=%d", nfrac));
        void'($value$plusargs("limit=%d", limit_cycles));
        void'($value$plusargs("vcd=%s", vcd_file));

        // Reset, configure the ratio and start
        #20000;
        presetn = 1'b1;
        #100000;
        apb_write(8'h04, 32'(nint));
        apb_write(8'h08, 32'(nfrac));
        apb_write(8'h00, 32'h1);

        // Wait for lock, then 64 more cycles
        waited = 0;
        while (lock !== 1'b1 && waited < limit_cycles) begin
            @(posedge ref_clk);
            waited++;
        end
        if (lock !== 1'b1) begin
            $display("logic_activity: no lock after %0d reference cycles", waited);
            $fatal(1);
        end
        $display("logic_activity: locked after %0d reference cycles, band %0d, trim %0d", waited, band, trim);
        repeat (64) @(posedge ref_clk);

        // Record every cell pin while locked
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        recording = 1'b1;
        repeat (cycles) @(posedge ref_clk);
        $dumpflush;
        if (drops != 0 || lock !== 1'b1 || gate_en !== 1'b1) begin
            $display("logic_activity: lock lost while recording");
            $fatal(1);
        end
        $display("logic_activity: %0d cycles of %0d ps, nint=%0d nfrac=%0d, locked throughout",
                 cycles, period_ps, nint, nfrac);
        $finish;
    end

endmodule
