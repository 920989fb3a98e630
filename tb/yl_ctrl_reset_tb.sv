// yl_ctrl_reset_tb: the reset test. Every output of yl_ctrl must be known (no x or z) from the moment reset is
// asserted, through reset and the idle cycles after it while the TDC inputs and the presets are still unknown
// (x, as the analog part gives before it settles), and after start once they are known. Any unknown bit fails.
// Last line: "N passed, N failed".
`timescale 1ns / 1ps

module yl_ctrl_reset_tb;

  logic              clk;
  logic              rst_n;
  logic              en;
  logic              start;
  logic              lol_clr;
  logic [6:0]        ph;
  logic [5:0]        c;
  logic              h;
  logic              sign;
  logic [1:0]        range_p;
  logic [3:0]        band_p;
  logic [22:0]       integ_p;
  logic [7:0]        acc_p;
  logic              sdm_en;
  logic [11:0]       kp;
  logic [15:0]       ki;
  logic [5:0]        phoff;
  logic [3:0]        m_p;

  logic [1:0]        r;
  logic [3:0]        b;
  logic [6:0]        f;
  logic [3:0]        m;
  logic              pd, ring_en, tdc_rst, div_rst, lock, lol, e_valid;
  logic signed [7:0] e;
  logic [3:0]        state;

  int n_pass = 0;
  int n_fail = 0;

  yl_ctrl dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .en_i     (en),
    .start_i  (start),
    .lol_clr_i(lol_clr),
    .manual_i (1'b0),
    .ph_i     (ph),
    .c_i      (c),
    .h_i      (h),
    .sign_i   (sign),
    .range_i  (range_p),
    .band_i   (band_p),
    .integ_i  (integ_p),
    .sdm_acc_i(acc_p),
    .sdm_en_i (sdm_en),
    .kp_i     (kp),
    .ki_i     (ki),
    .phoff_i  (phoff),
    .m_i      (m_p),
    .r_o      (r),
    .b_o      (b),
    .f_o      (f),
    .m_o      (m),
    .pd_o     (pd),
    .ring_en_o(ring_en),
    .tdc_rst_o(tdc_rst),
    .div_rst_o(div_rst),
    .lock_o   (lock),
    .lol_o    (lol),
    .e_o      (e),
    .e_valid_o(e_valid),
    .state_o  (state)
  );

  logic [41:0] outs;
  assign outs = {r, b, f, m, pd, ring_en, tdc_rst, div_rst, lock, lol, e_valid, e, state};

  task automatic check_known(input string when);
    if (!$isunknown(outs)) begin
      n_pass++;
    end else begin
      n_fail++;
      $display("FAIL: unknown output %s: r=%b b=%b f=%b m=%b pd=%b ring_en=%b tdc_rst=%b div_rst=%b lock=%b lol=%b e_valid=%b e=%b state=%b",
               when, r, b, f, m, pd, ring_en, tdc_rst, div_rst, lock, lol, e_valid, e, state);
    end
  endtask

  // check in the middle of each half cycle
  task automatic half_cycles(input int n, input string when);
    for (int k = 0; k < n; k++) begin
      #5 clk = ~clk;
      #5 check_known($sformatf("%s, half cycle %0d", when, k));
    end
  endtask

  initial begin
    clk = 0; rst_n = 1'bx; en = 1; start = 0; lol_clr = 0;
    ph = 'x; c = 'x; h = 'x; sign = 'x;
    range_p = 'x; band_p = 'x; integ_p = 'x; acc_p = 'x; sdm_en = 'x; kp = 'x; ki = 'x; phoff = 'x; m_p = 'x;
    #1 rst_n = 0;
    #1 check_known("as reset is asserted");
    half_cycles(8, "in reset, inputs unknown");
    rst_n = 1;
    #1 check_known("at reset release");
    half_cycles(20, "idle after reset, inputs unknown");
    // presets and TDC inputs become known; start
    ph = 7'b0100101; c = '0; h = 0; sign = 1;
    range_p = 2'd1; band_p = 4'd7; integ_p = 23'(70 * 65536); acc_p = 8'd3; sdm_en = 1; kp = 12'd82;
    ki = 16'd839; phoff = 6'd4; m_p = 4'd10;
    half_cycles(2, "idle, inputs known");
    start = 1;
    half_cycles(2, "start");
    start = 0;
    half_cycles(40, "restart and tracking");
    // reset again in the middle of tracking, with the inputs unknown again
    ph = 'x; c = 'x; h = 'x; sign = 'x;
    rst_n = 0;
    #1 check_known("reset asserted while tracking");
    half_cycles(4, "in reset again");

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
