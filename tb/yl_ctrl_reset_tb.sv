// ---------------------------------------------------------------------------------------------------------------
// yl_ctrl_reset_tb.sv   reset test: no unknown output on yl_ctrl
// ---------------------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module yl_ctrl_reset_tb;

  logic        clk;
  logic        rst_n;
  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [6:0]  ph;
  logic [5:0]  c;
  logic        h;
  logic        sign;
  logic        div;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [1:0]  r;
  logic [3:0]  b;
  logic [2:0]  t;
  logic [6:0]  f;
  logic [3:0]  m;
  logic        pd, ring_en, tdc_rst, div_rst, clk50, lock, lol;

  int n_pass = 0;
  int n_fail = 0;

  yl_ctrl dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .psel_i   (psel),
    .penable_i(penable),
    .pwrite_i (pwrite),
    .paddr_i  (paddr),
    .pwdata_i (pwdata),
    .prdata_o (prdata),
    .pready_o (pready),
    .pslverr_o(pslverr),
    .ph_i     (ph),
    .c_i      (c),
    .h_i      (h),
    .sign_i   (sign),
    .div_i    (div),
    .r_o      (r),
    .b_o      (b),
    .t_o      (t),
    .f_o      (f),
    .m_o      (m),
    .pd_o     (pd),
    .ring_en_o(ring_en),
    .tdc_rst_o(tdc_rst),
    .div_rst_o(div_rst),
    .clk50_o  (clk50),
    .lock_o   (lock),
    .lol_o    (lol)
  );

  logic [63:0] outs;
  assign outs = {prdata, pready, pslverr, r, b, t, f, m, pd, ring_en, tdc_rst, div_rst, clk50, lock, lol};

  task automatic check_known(input string when);
    if (!$isunknown(outs)) begin
      n_pass++;
    end else begin
      n_fail++;
      $display("FAIL: unknown output %s: prdata=%h pready=%b pslverr=%b r=%b b=%b t=%b f=%b m=%b pd=%b ring_en=%b tdc_rst=%b div_rst=%b clk50=%b lock=%b lol=%b",
               when, prdata, pready, pslverr, r, b, t, f, m, pd, ring_en, tdc_rst, div_rst, clk50, lock, lol);
    end
  endtask

  // check mid half cycle
  task automatic half_cycles(input int n, input string when);
    for (int k = 0; k < n; k++) begin
      #5 clk = ~clk;
      #5 check_known($sformatf("%s, half cycle %0d", when, k));
    end
  endtask

  // one APB write, four half cycles
  task automatic write(input logic [7:0] a, input logic [31:0] d, input string when);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    half_cycles(2, when);
    penable = 1'b1;
    half_cycles(2, when);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = 'x; pwdata = 'x;
  endtask

  initial begin
    clk = 0; rst_n = 1'bx;
    psel = 0; penable = 'x; pwrite = 'x; paddr = 'x; pwdata = 'x;
    ph = 'x; c = 'x; h = 'x; sign = 'x; div = 'x;
    #1 rst_n = 0;
    #1 check_known("as reset is asserted");
    half_cycles(8, "in reset, inputs unknown");
    rst_n = 1;
    #1 check_known("at reset release");
    penable = 0; pwrite = 0;
    half_cycles(20, "idle after reset, analog inputs and bus data unknown");
    // inputs known, MANUAL start
    ph = 7'b0100101; c = '0; h = 0; sign = 1; div = 0;
    half_cycles(2, "idle, inputs known");
    write(8'h00, 32'h0000_000C, "CTRL manual");
    write(8'h0C, {13'd0, 3'd4, 2'd0, 2'd1, 4'd7, 1'b0, 7'd70}, "CODES");
    write(8'h10, {16'd839, 4'd0, 12'd82}, "GAIN");
    write(8'h20, 32'h0003_0000, "INTEG");
    write(8'h00, 32'h0000_000F, "CTRL enable, start");
    half_cycles(40, "restart and tracking");
    // an automatic start
    write(8'h00, 32'h0000_0018, "CTRL disable, auto");
    write(8'h00, 32'h0000_001B, "CTRL enable, start, auto");
    half_cycles(240, "bias and range search");
    // reset mid-search, inputs unknown
    ph = 'x; c = 'x; h = 'x; sign = 'x; div = 'x;
    rst_n = 0;
    #1 check_known("reset asserted while running");
    half_cycles(4, "in reset again");

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
