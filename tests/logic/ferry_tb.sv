// Calibration logic testbench top
`timescale 1ps / 1fs

module ferry_tb;
    logic       rst_n;
    logic       ref_clk = 1'b0;
    logic       pclk = 1'b0;
    logic       div4 = 1'b0;
    logic [2:0] ring_count = 3'd0;
    logic       pe_set = 1'b0;
    logic       pe = 1'b0;
    logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0] paddr = 4'd0;
    logic [7:0] pwdata = 8'd0;
    real        ref_half_ps = 2500.0;
    real        div4_half_ps = 0.0;
    real        pclk_half_ps = 5000.0;

    wire        fb, div16, pe_clr, en, pfd_en, settle, locked, pready, pslverr;
    wire  [2:0] band;
    wire  [5:0] code;
    wire  [7:0] prdata;
    wire  [4:0] sel;

    ferry_ctrl dut (
        .rst_n(rst_n), .ref_clk(ref_clk), .fb(fb), .div4(div4), .div16(div16),
        .pe(pe), .pe_clr(pe_clr), .en(en), .pfd_en(pfd_en), .settle(settle),
        .band(band), .code(code), .sel(sel), .locked(locked),
        .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr)
    );

    // Reference and bus clocks, stopped by a zero half period
    always begin
        if (ref_half_ps > 0.0) #(ref_half_ps) ref_clk = ~ref_clk;
        else @(ref_half_ps);
    end

    always begin
        if (pclk_half_ps > 0.0) #(pclk_half_ps) pclk = ~pclk;
        else @(pclk_half_ps);
    end

    // Ring after the first two dividers, retuned by the model at each edge
    always begin
        if (div4_half_ps > 0.0) #(div4_half_ps) div4 = ~div4;
        else @(div4_half_ps);
    end

    always @(posedge div4)
        ring_count <= ring_count + 3'd1;

    assign div16 = ring_count[1];
    assign fb    = ring_count[2];

    // Phase window latch, cleared while pe_clr is high
    always @*
        if (pe_clr) pe = 1'b0;
        else if (pe_set) pe = 1'b1;
endmodule
