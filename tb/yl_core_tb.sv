// ---------------------------------------------------------------------------------------------------------------
// yl_core_tb.sv   yl_core in MANUAL: restart, closed loop, presets
// ---------------------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module yl_core_tb;

  logic              clk;
  logic              rst_n;
  logic              en;
  logic              start;
  logic              lol_clr;
  logic              manual;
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
  logic [2:0]        t;
  logic              cal_done, cal_fail, trk_limit;
  logic [11:0]       g, kp_o;
  logic [15:0]       ki_o;
  logic [22:0]       integ;

  int n_pass = 0;
  int n_fail = 0;

  yl_core dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .en_i          (en),
    .start_i       (start),
    .lol_clr_i     (lol_clr),
    .manual_i      (manual),
    .auto_relock_i (1'b0),
    .ph_i          (ph),
    .c_i           (c),
    .h_i           (h),
    .sign_i        (sign),
    .div_i         (1'b0),
    .range_i       (range_p),
    .band_i        (band_p),
    .trk_i         (3'd4),
    .integ_i       (integ_p),
    .sdm_acc_i     (acc_p),
    .sdm_en_i      (sdm_en),
    .kp_i          (kp),
    .ki_i          (ki),
    .phoff_i       (phoff),
    .m_i           (m_p),
    .settle_i      (8'd10),
    .trkstep_i     (16'h2000),
    .fllk_i        (8'd32),
    .lock_tol_i    (4'd4),
    .lock_cyc_i    (7'd32),
    .lol_tol_i     (6'd40),
    .lol_cyc_i     (4'd4),
    .r_o           (r),
    .b_o           (b),
    .t_o           (t),
    .f_o           (f),
    .m_o           (m),
    .pd_o          (pd),
    .ring_en_o     (ring_en),
    .tdc_rst_o     (tdc_rst),
    .div_rst_o     (div_rst),
    .lock_o        (lock),
    .lol_o         (lol),
    .cal_done_o    (cal_done),
    .cal_fail_o    (cal_fail),
    .trk_limit_o   (trk_limit),
    .g_o           (g),
    .kp_o          (kp_o),
    .ki_o          (ki_o),
    .integ_o       (integ),
    .e_o           (e),
    .e_valid_o     (e_valid),
    .state_o       (state)
  );

  task automatic check(input bit ok, input string what);
    if (ok) begin
      n_pass++;
    end else begin
      n_fail++;
      $display("FAIL: %s", what);
    end
  endtask

  // ---- clock: clk at 20 k + 10 ns -----------------------------------------------------------------------------
  int edge_n = 0;  // clk rising edges so far
  initial clk = 1'b1;
  always #10 clk = ~clk;
  always @(posedge clk) edge_n <= edge_n + 1;

  // ---- output edges -------------------------------------------------------------------------------------------
  logic [39:0] rise_outs, rise_outs_d;
  logic        div_rst_d;
  assign rise_outs = {r, b, f, m, pd, ring_en, tdc_rst, lock, lol, e_valid, e, state};
  int bad_rise = 0;
  int bad_fall = 0;
  always @(negedge clk) begin
    rise_outs_d = rise_outs;
    #9;  // just before the next rising edge
    if (rise_outs !== rise_outs_d) begin
      bad_rise++;
      $display("an output changed between clk edges at %0t: %h -> %h", $time, rise_outs_d, rise_outs);
    end
  end
  always @(posedge clk) begin
    div_rst_d = div_rst;
    #9;
    if (div_rst !== div_rst_d) bad_fall++;
  end

  // ---- gated ring at phase pa ---------------------------------------------------------------------------------
  task automatic ring_read(input longint pa);
    longint cc, ss;
    logic [6:0] q;
    cc = (pa - 1) / 14;
    ss = pa - 14 * cc;
    q = '0;
    if (ss <= 7) begin
      for (int k = 0; k < ss; k++) q[k] = 1'b1;
    end else begin
      for (int k = 32'(ss) - 7; k < 7; k++) q[k] = 1'b1;
    end
    ph = q ^ 7'b0101010;
    h  = (ss <= 7) ? cc[0] : ~cc[0];
    c  = 6'(cc % 64);
  endtask

  // ---- plant --------------------------------------------------------------------------------------------------
  real    g_lsb = 0.5;    // G, TDC LSB a cycle a fine LSB
  real    f0    = 70.3;   // code at the target
  real    x;              // divider edge lag, TDC LSB
  real    ring_ph;        // ring phase, states
  real    f_prev;         // code, first half cycle
  bit     plant_on = 0;

  // reference edge: pulse |x|, latches 5 ns later
  always @(negedge clk) begin
    if (plant_on) begin
      ring_ph = ring_ph + ((x > 0.0) ? x : -x);
      #5;
      ring_read(longint'($floor(ring_ph)) + 4);
      sign = (x > 0.0);
    end
  end
  // clk rising: new code; the divider edge moves by the cycle's mean code
  always @(posedge clk) begin
    if (plant_on) begin
      #1;
      x = x - g_lsb * ((f_prev + real'(f)) / 2.0 - f0);
      f_prev = real'(f);
    end
  end

  // ---- test ---------------------------------------------------------------------------------------------------
  int k0, t_tdc, t_div, t_valid, t_lock, k_lol, code_moves;
  real fsum, xs;

  initial begin
    rst_n = 0; en = 1; start = 0; lol_clr = 0; manual = 1;
    ring_read(4); sign = 1;
    range_p = 2'd2; band_p = 4'd11; integ_p = 23'(64 * 65536 + 32768); acc_p = 8'd0; sdm_en = 1;
    kp = 12'd64; ki = 16'd410; phoff = 6'd4; m_p = 4'd9;  // alpha = 1/8, rho = alpha^2 / 5 at G = 0.5
    @(negedge clk); @(negedge clk);
    rst_n = 1;
    @(negedge clk);
    check(state == 4'd0 && !pd && ring_en && tdc_rst && div_rst, "idle after reset: bias and ring on while enabled");

    // ---- 1. restart sequence ----------------------------------------------------------------------------------
    x = 12.0; ring_ph = 0.0; f_prev = 64.5; plant_on = 1;
    start = 1;
    @(posedge clk); k0 = edge_n + 1;  // the NBA of this edge has not run yet
    #1 start = 0;
    check(r == 2'd2 && b == 4'd11 && m == 4'd9 && !pd && ring_en && tdc_rst && div_rst,
          $sformatf("presets at k0: r=%0d b=%0d m=%0d pd=%b ring_en=%b", r, b, m, pd, ring_en));
    t_tdc = -1; t_div = -1; t_valid = -1;
    for (int k = 1; k <= 10; k++) begin
      @(posedge clk); #1;
      if (t_tdc < 0 && !tdc_rst) t_tdc = edge_n - k0;
      if (t_valid < 0 && e_valid) t_valid = edge_n - k0;
      @(negedge clk); #1;
      if (t_div < 0 && !div_rst) t_div = edge_n - k0;  // counted as the edge before this falling edge
    end
    check(t_tdc == 3, $sformatf("tdc_rst falls at k0+3 (got k0+%0d)", t_tdc));
    check(t_div == 2, $sformatf("div_rst falls at the falling edge after k0+2 (got after k0+%0d)", t_div));
    check(t_valid == 8, $sformatf("first valid e at k0+8 (got k0+%0d)", t_valid));

    // ---- 2. closed loop: lock, settle, mean code --------------------------------------------------------------
    t_lock = -1;
    for (int k = 0; k < 400 && t_lock < 0; k++) begin
      @(posedge clk); #2;
      if (lock) t_lock = edge_n - k0;
    end
    check(t_lock > 0 && t_lock < 250, $sformatf("locks from x = 12 LSB and a 6 LSB code error (edge k0+%0d)", t_lock));
    check(!lol, "no lol during acquisition");
    fsum = 0.0; xs = 0.0;
    for (int k = 0; k < 256; k++) begin
      @(posedge clk); #2;
      fsum += real'(f);
      xs = xs + ((x - 4.0) * (x - 4.0));
    end
    check(lock && !lol, "holds lock for 256 cycles");
    check(fsum / 256.0 > f0 - 0.05 && fsum / 256.0 < f0 + 0.05,
          $sformatf("mean code over 256 cycles %0.3f at f0 = %0.3f", fsum / 256.0, f0));
    $display("yl_core_tb: lock at k0+%0d; over 256 cycles after it: mean code %0.3f (f0 %0.3f), rms x - PHOFF %0.3f LSB",
             t_lock, fsum / 256.0, f0, $sqrt(xs / 256.0));
    check($sqrt(xs / 256.0) < 1.0, $sformatf("rms of x - PHOFF over 256 cycles %0.3f LSB", $sqrt(xs / 256.0)));

    // ---- phase step of 60 LSB ---------------------------------------------------------------------------------
    x = x + 60.0;
    k_lol = -1;
    for (int k = 0; k < 12; k++) begin
      @(posedge clk); #2;
      if (k_lol < 0 && lol) k_lol = k;
    end
    // k counts the edges after the step from 0: the 4th reading after it is taken at k = 3, decoded and registered
    // at k = 4, and lol rises at the edge after that (k = 5)
    check(k_lol == 5, $sformatf("lol from the 4th reading after a 60 LSB step (edge %0d after it)", k_lol + 1));
    check(!lock, "lock falls with lol");
    for (int k = 0; k < 300; k++) @(posedge clk);
    #2;
    check(lock && lol, "relocks; lol stays until cleared");
    @(negedge clk) lol_clr = 1;
    @(negedge clk) lol_clr = 0;
    check(!lol, "lol_clr clears lol");

    // ---- en = 0: back to IDLE ---------------------------------------------------------------------------------
    @(posedge clk) #1 begin en = 0; manual = 0; end  // just after clk rising
    @(posedge clk); #1;
    check(state == 4'd0 && pd && !ring_en && tdc_rst && !lock, "en = 0: idle at the next rising edge");
    @(negedge clk); #1;
    check(div_rst, "en = 0: div_rst at the next falling edge");

    // ---- 3. MANUAL from reset ---------------------------------------------------------------------------------
    plant_on = 0;
    range_p = 2'd1; band_p = 4'd5; integ_p = 23'(77 * 65536 + 40000); m_p = 4'd10;
    @(posedge clk) #1 begin en = 1; manual = 1; end
    @(negedge clk); #1;
    check(state == 4'd0 && r == 2'd1 && b == 4'd5 && f == 7'd77 && m == 4'd10,
          $sformatf("MANUAL, idle: codes are the presets (r=%0d b=%0d f=%0d m=%0d)", r, b, f, m));
    manual = 0;
    #1 check(r == 2'd2 && b == 4'd11 && m == 4'd9, $sformatf("not MANUAL, idle: the registers' codes (r=%0d b=%0d m=%0d)", r, b, m));
    manual = 1;
    @(posedge clk) #1 start = 1;
    code_moves = 0;
    for (int k = 0; k <= 8; k++) begin  // k0 to k0 + 8
      @(posedge clk); #1;
      start = 0;
      if (r != 2'd1 || b != 4'd5 || m != 4'd10 || f < 7'd77 || f > 7'd78) code_moves++;
    end
    check(state == 4'd2 && code_moves == 0,
          $sformatf("MANUAL start: in TRACK with range, band, M unchanged and fine 77 or 78 (%0d misses)", code_moves));

    check(bad_rise == 0, $sformatf("outputs other than div_rst change only on clk rising (%0d misses)", bad_rise));
    check(bad_fall == 0, $sformatf("div_rst changes only on clk falling (%0d misses)", bad_fall));

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
