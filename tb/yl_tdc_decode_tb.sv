// ---------------------------------------------------------------------------------------------------------------
// yl_tdc_decode_tb.sv   TDC decode against a modelled ring
// ---------------------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module yl_tdc_decode_tb;

  logic              clk;
  logic              rst_n;
  logic [6:0]        ph;
  logic [5:0]        c;
  logic              h;
  logic              sign;
  logic [5:0]        phoff;
  logic              restart;
  logic [3:0]        s;
  logic [9:0]        p;
  logic [9:0]        d;
  logic signed [7:0] e;
  logic              valid;

  int n_pass = 0;
  int n_fail = 0;

  yl_tdc_decode #(.EW(8), .E_SAT(64)) dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .ph_i     (ph),
    .c_i      (c),
    .h_i      (h),
    .sign_i   (sign),
    .phoff_i  (phoff),
    .restart_i(restart),
    .s_o      (s),
    .p_o      (p),
    .d_o      (d),
    .e_o      (e),
    .valid_o  (valid)
  );

  task automatic check(input bit ok, input string what);
    if (ok) begin
      n_pass++;
    end else begin
      n_fail++;
      $display("FAIL: %s", what);
    end
  endtask

  // ring at absolute phase pa >= 1 (docs/blocks.md, section 4)
  task automatic ring(input int pa, input int tear);
    int cc, ss, k;
    logic [6:0] q;
    cc = (pa - 1) / 14;
    ss = pa - 14 * cc;
    q = '0;
    if (ss <= 7) begin
      for (k = 0; k < ss; k++) q[k] = 1'b1;           // n0 rises (s = 1), n1 falls (2), ...
    end else begin
      for (k = ss - 7; k < 7; k++) q[k] = 1'b1;       // n0 falls (s = 8), ... n6 falls (s = 14)
    end
    ph = q ^ 7'b0101010;
    h  = (ss <= 7) ? cc[0] : ~cc[0];
    c  = 6'((cc + tear) % 64);
  endtask

  task automatic tick;
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  int pa, pb, t, want_s, want_p, want_d, want_e;
  int torn_s[6] = '{12, 13, 14, 1, 2, 3};
  // (P[k-1], P[k]) pairs, absolute phases
  int pairs[8][2] = '{'{100, 108}, '{108, 100}, '{890, 6}, '{6, 890}, '{895, 896}, '{896, 897},
                      '{500, 500}, '{10, 70}};

  initial begin
    clk = 0; rst_n = 0; sign = 1; phoff = 6'd4; restart = 0;
    ring(4, 0);  // reset state: s = 4, c = 0, h = 0
    #2;
    check(s == 4 && p == 10'd4, "reset state decodes to s = 4, P = 4");
    check(ph == 7'b0100101, "reset state latches are n6..n0 = 0100101 (docs/blocks.md)");
    rst_n = 1;
    #1;
    check(!valid && e == 0, "first reading after reset is not valid");
    tick;
    check(valid, "second reading after reset is valid");

    // ---- every state, count not torn --------------------------------------------------------------------------
    for (pa = 1; pa <= 896; pa++) begin
      ring(pa, 0);
      #1;
      want_s = pa - 14 * ((pa - 1) / 14);
      check(s == 4'(want_s) && p == 10'(pa % 896), $sformatf("untorn pa=%0d: s=%0d p=%0d", pa, s, p));
    end

    // ---- every count edge, torn both ways ---------------------------------------------------------------------
    for (int turn = 0; turn < 64; turn++) begin
      foreach (torn_s[i]) begin
        pa = 14 * turn + torn_s[i];
        if (pa < 1) pa += 896;
        t = (torn_s[i] >= 12) ? 1 : -1;
        ring(pa, t + 64);  // +64 keeps the modulo positive: the counter is 6 bits
        #1;
        check(p == 10'(pa % 896), $sformatf("torn %s pa=%0d c=%0d h=%0d: p=%0d",
                                           (t > 0) ? "early" : "late", pa, c, h, p));
        ring(pa, 0);
        #1;
        check(p == 10'(pa % 896), $sformatf("untorn at edge pa=%0d: p=%0d", pa, p));
      end
    end

    // ---- half-turn edge trusts the count ----------------------------------------------------------------------
    for (int turn = 0; turn < 64; turn++) begin
      pa = 14 * turn + 7;
      ring(pa, 0); h = ~h;
      #1;
      check(p == 10'(pa % 896), $sformatf("s=7 with h flipped pa=%0d: p=%0d", pa, p));
      pa = 14 * turn + 8;
      ring(pa, 0); h = ~h;
      #1;
      check(p == 10'(pa % 896), $sformatf("s=8 with h flipped pa=%0d: p=%0d", pa, p));
    end

    // ---- D mod 896 and e, both orders, across the wrap --------------------------------------------------------
    begin
      foreach (pairs[i]) begin
        for (int sg = 0; sg < 2; sg++) begin
          pa = pairs[i][0];
          pb = pairs[i][1];
          sign = sg[0];
          ring(pa, 0);
          tick;                         // P[k-1] = pa
          ring(pb, (pb % 14 >= 12 || pb % 14 == 0) ? 1 : 0);  // torn where it can be
          #1;
          want_d = ((pb - pa) % 896 + 896) % 896;
          want_e = (sg ? want_d : -want_d) - 4;
          if (want_e > 64) want_e = 64;
          if (want_e < -64) want_e = -64;
          check(d == 10'(want_d) && e == 8'(want_e) && valid,
                $sformatf("D and e: %0d -> %0d sign=%0d: d=%0d e=%0d (want %0d %0d)",
                          pa, pb, sg, d, e, want_d, want_e));
        end
      end
    end

    // ---- e through zero, stretch 6 ----------------------------------------------------------------------------
    phoff = 6'd10;
    for (int x = -10; x <= 10; x++) begin
      for (int sg = 0; sg < 2; sg++) begin
        if ((x > 0 && sg == 0) || (x < 0 && sg == 1)) continue;
        sign = sg[0];
        ring(400, 0); tick;
        ring(400 + (x < 0 ? -x : x) + 6, 0);  // D = |x| + S
        #1;
        check(valid && e == 8'(x - 4), $sformatf("through zero: x = %0d, sign %0d, D = %0d: e = %0d (want %0d)",
                                                 x, sg, d, e, x - 4));
      end
    end

    // ---- PHOFF and the saturation edges -----------------------------------------------------------------------
    sign = 1; phoff = 6'd0;
    ring(200, 0); tick; ring(264, 0); #1;
    check(e == 8'sd64, $sformatf("D = 64, PHOFF = 0: e = +64 (got %0d)", e));
    ring(200, 0); tick; ring(265, 0); #1;
    check(e == 8'sd64, $sformatf("D = 65: e saturates at +64 (got %0d)", e));
    ring(200, 0); tick; ring(199 + 896, 0); #1;
    check(e == 8'sd64 && d == 10'd895, $sformatf("D = 895: e saturates at +64 (got %0d, d=%0d)", e, d));
    sign = 0; phoff = 6'd4;
    ring(200, 0); tick; ring(260, 0); #1;
    check(e == -8'sd64, $sformatf("D = 60, sign 0, PHOFF 4: e = -64 (got %0d)", e));
    ring(200, 0); tick; ring(261, 0); #1;
    check(e == -8'sd64, $sformatf("D = 61, sign 0: e saturates at -64 (got %0d)", e));
    sign = 1; phoff = 6'd63;
    ring(200, 0); tick; ring(200, 0); #1;
    check(e == -8'sd63, $sformatf("D = 0, PHOFF 63: e = -63 (got %0d)", e));

    // ---- restart: only sets P[k-1] ----------------------------------------------------------------------------
    phoff = 6'd4; sign = 1;
    ring(300, 0); restart = 1; #1;
    check(!valid && e == 0, "restart: reading not valid, e = 0");
    tick; restart = 0;
    ring(310, 0); #1;
    check(valid && d == 10'd10 && e == 8'sd6, $sformatf("after restart: D from the restart reading (d=%0d e=%0d)", d, e));

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
