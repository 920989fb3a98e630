// ---------------------------------------------------------------------------------------------------------------
// yl_pi_sdm_tb.sv   PI filter and sigma-delta, chained as in yl_core
// ---------------------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module yl_pi_sdm_tb;

  logic              clk;
  logic              rst_n;
  logic              load;
  logic [22:0]       integ_p;
  logic signed [7:0] e;
  logic              valid;
  logic [11:0]       kp;
  logic [15:0]       ki;
  logic [14:0]       u;
  logic [14:0]       us, uc;
  logic              u_lo, u_hi;
  logic [22:0]       integ;
  logic              sdm_en;
  logic [7:0]        acc_p;
  logic [6:0]        fine;
  logic [7:0]        acc;
  logic signed [16:0] adj;

  int n_pass = 0;
  int n_fail = 0;

  yl_pi #(.EW(8), .KPW(12), .KIW(16), .FW(7)) u_pi (
    .clk_i  (clk),
    .rst_ni (rst_n),
    .load_i (load),
    .integ_i(integ_p),
    .e_i    (e),
    .valid_i(valid),
    .kp_i   (kp),
    .ki_i   (ki),
    .adj_i  (adj),
    .u_o    (u),
    .us_o   (us),
    .uc_o   (uc),
    .lo_o   (u_lo),
    .hi_o   (u_hi),
    .integ_o(integ)
  );

  yl_sdm #(.FW(7)) u_sdm (
    .clk_i (clk),
    .rst_ni(rst_n),
    .en_i  (sdm_en),
    .load_i(load),
    .acc_i (acc_p),
    .us_i  (us),
    .uc_i  (uc),
    .lo_i  (u_lo),
    .hi_i  (u_hi),
    .fine_o(fine),
    .acc_o (acc)
  );

  task automatic check(input bit ok, input string what);
    if (ok) begin
      n_pass++;
    end else begin
      n_fail++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic tick;
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  // load I and the accumulator
  task automatic preset(input int i16, input int a);
    integ_p = 23'(i16);
    acc_p = 8'(a);
    load = 1'b1;
    tick;
    load = 1'b0;
  endtask

  // new gains, in force after five edges
  task automatic gains(input int kp_v, input int ki_v);
    logic v;
    v = valid;
    kp = 12'(kp_v);
    ki = 16'(ki_v);
    valid = 1'b0;
    repeat (5) tick;
    valid = v;
  endtask

  int want_i, want_u, sum, k;
  int kp_in[9]  = '{85, 43, 45, 300, 2752, 3000, 4095, 0, 1};
  int kp_out[9] = '{84, 42, 46, 296, 2688, 3008, 4095, 0, 1};
  int ki_in[5]  = '{1000, 426, 11, 65535, 4096};
  int ki_out[5] = '{1008, 448, 10, 65535, 4096};
  int fracs[6] = '{0, 1, 77, 128, 200, 255};

  initial begin
    clk = 0; rst_n = 0; load = 0; integ_p = '0; e = '0; valid = 0; kp = '0; ki = '0; sdm_en = 1; acc_p = '0;
    adj = '0;
    #2;
    check(integ == 23'(64 * 65536) && fine == 7'd64 && acc == 8'd0, "reset: I = 64.0, fine = 64, acc = 0");
    rst_n = 1;

    // ---- gains as applied: Kp' through u, Ki' through I -------------------------------------------------------
    foreach (kp_in[i]) begin
      gains(kp_in[i], 0);
      preset(40 * 65536, 0);
      e = 8'sd1; valid = 1;
      #1;
      check(u == 15'(40 * 256 + kp_out[i]), $sformatf("Kp %0d: u = I + %0d e (u - I = %0d)", kp_in[i], kp_out[i],
                                                       int'(u) - 40 * 256));
      e = -8'sd2;
      #1;
      check(u == 15'(40 * 256 - 2 * kp_out[i]), $sformatf("Kp %0d, e = -2: u - I = %0d, want %0d", kp_in[i],
                                                          int'(u) - 40 * 256, -2 * kp_out[i]));
      valid = 0;
    end
    foreach (ki_in[i]) begin
      gains(0, ki_in[i]);
      preset(40 * 65536, 0);
      e = -8'sd3; valid = 1;
      tick;
      check(integ == 23'(40 * 65536 - 3 * ki_out[i]), $sformatf("Ki %0d: I - I0 = %0d, want %0d", ki_in[i],
                                                                int'(integ) - 40 * 65536, -3 * ki_out[i]));
      valid = 0;
    end
    // new Kp from the fifth edge, not before
    gains(64, 0);
    preset(40 * 65536, 0);
    kp = 12'd32; e = 8'sd2; valid = 0;
    for (k = 1; k <= 5; k++) begin
      tick;
      valid = 1;
      #1;
      check(u == 15'(40 * 256 + 2 * (k < 5 ? 64 : 32)), $sformatf("Kp 64 -> 32, edge %0d after: u - I = %0d", k,
                                                                 int'(u) - 40 * 256));
      valid = 0;
    end

    // ---- rising ramp, e = +3, Ki = 1/16 -----------------------------------------------------------------------
    gains(0, 4096);
    preset(40 * 65536, 0);
    check(integ == 23'(40 * 65536), "preset I = 40.0");
    e = 8'sd3; valid = 1;
    for (k = 1; k <= 40; k++) begin
      want_i = 40 * 65536 + k * 3 * 4096;
      want_u = (40 * 65536 + (k - 1) * 3 * 4096) / 256;  // u[k] carries I[k-1]
      #1;
      check(u == 15'(want_u), $sformatf("ramp up k=%0d: u=%0d want %0d", k, u, want_u));
      tick;
      check(integ == 23'(want_i), $sformatf("ramp up k=%0d: I=%0d want %0d", k, integ, want_i));
    end

    // ---- falling ramp, e = -5, Ki = 2000 (2016), Kp = 100 -----------------------------------------------------
    gains(100, 2000);
    preset(90 * 65536 + 12345, 0);
    e = -8'sd5; valid = 1;
    for (k = 1; k <= 40; k++) begin
      want_i = 90 * 65536 + 12345 - k * 10080;
      want_u = (90 * 65536 + 12345 - (k - 1) * 10080) / 256 - 500;  // I[k-1] >> 8, then Kp' e = -500/256
      #1;
      check(u == 15'(want_u), $sformatf("ramp down k=%0d: u=%0d want %0d", k, u, want_u));
      tick;
      check(integ == 23'(want_i), $sformatf("ramp down k=%0d: I=%0d want %0d", k, integ, want_i));
    end

    // ---- an invalid reading: I holds, no proportional term ----------------------------------------------------
    gains(256, 65535);
    preset(50 * 65536, 0);
    valid = 0; e = 8'sd40;
    #1;
    check(u == 15'(50 * 256), $sformatf("invalid e: u = I (u=%0d)", u));
    tick;
    check(integ == 23'(50 * 65536), "invalid e: I holds");
    valid = 1;

    // ---- mean of fine over 256 cycles -------------------------------------------------------------------------
    gains(0, 0);
    e = 8'sd0; sdm_en = 1;
    foreach (fracs[i]) begin
      for (int a0 = 0; a0 < 256; a0 += 85) begin
        preset((37 * 256 + fracs[i]) * 256, a0);  // u = 37 + frac/256; the load edge gives fine too
        sum = fine;
        for (k = 1; k < 256; k++) begin
          tick;
          sum += fine;
        end
        // mean - u in units of 1/256/256: |256 sum - 256 (37 256 + frac)| <= 256
        check((sum * 256 - 256 * (37 * 256 + fracs[i]) <= 256) && (sum * 256 - 256 * (37 * 256 + fracs[i]) >= -256),
              $sformatf("mean of fine, u = 37 + %0d/256, acc0 = %0d: sum = %0d (want %0d)", fracs[i], a0, sum,
                        37 * 256 + fracs[i]));
      end
    end

    // non-zero Kp e: the mean follows u
    gains(300, 0);  // Kp' = 296
    preset(20 * 65536, 0);
    e = 8'sd7;  // u = 20 + 2072/256 = 28 + 24/256
    sum = 0;
    for (k = 0; k < 256; k++) begin
      #1;
      check(u == 15'(20 * 256 + 2072), $sformatf("u = I + Kp' e (u=%0d)", u));
      tick;
      sum += fine;
    end
    check(sum == 20 * 256 + 2072 || sum == 20 * 256 + 2072 - 1, $sformatf("mean with Kp' e: sum=%0d want %0d", sum, 20 * 256 + 2072));

    // ---- sigma-delta off: rounded -----------------------------------------------------------------------------
    gains(0, 0);
    sdm_en = 0; e = 8'sd0;
    preset((37 * 256 + 127) * 256, 0); tick;
    check(fine == 7'd37, $sformatf("off: 37 + 127/256 rounds to 37 (got %0d)", fine));
    preset((37 * 256 + 128) * 256, 0); tick;
    check(fine == 7'd38, $sformatf("off: 37 + 128/256 rounds to 38 (got %0d)", fine));
    sdm_en = 1;

    // ---- saturation -------------------------------------------------------------------------------------------
    gains(4095, 65535);
    preset(3 * 65536, 0);
    e = -8'sd64;
    #1;
    check(u == 15'd0, $sformatf("large negative Kp e: u pinned at 0 (u=%0d)", u));
    for (k = 0; k < 8; k++) tick;
    check(integ == 23'd0 && fine == 7'd0 && u == 15'd0, $sformatf("low end: I=%0d fine=%0d u=%0d", integ, fine, u));
    // no wind-up below 0
    gains(0, 256);
    e = 8'sd1;
    tick;
    check(integ == 23'd256, $sformatf("no wind-up at 0: I = 256 after one step (I=%0d)", integ));

    gains(4095, 65535);
    preset(124 * 65536, 0);
    e = 8'sd64;
    #1;
    check(u == 15'(127 * 256), $sformatf("large positive Kp e: u pinned at 127.0 (u=%0d)", u));
    for (k = 0; k < 8; k++) begin
      tick;
      check(fine <= 7'd127, "fine stays within 0..127");
    end
    check(integ == 23'(127 * 65536) && fine == 7'd127, $sformatf("high end: I=%0d fine=%0d", integ, fine));
    gains(0, 256);
    e = -8'sd1;
    tick;
    check(integ == 23'(127 * 65536 - 256), $sformatf("no wind-up at 127: I falls at once (I=%0d)", integ));
    // u = 127.0: no carry past the top
    gains(0, 0);
    preset(127 * 65536, 200);
    e = 8'sd0;
    sum = fine;
    for (k = 1; k < 256; k++) begin
      tick;
      sum += fine;
    end
    check(sum == 127 * 256, $sformatf("u = 127.0: fine = 127 throughout (sum=%0d)", sum));

    // ---- tracking give-back, a = -32.0 ------------------------------------------------------------------------
    gains(96, 1024);
    preset(96 * 65536 + 4096, 0);
    e = 8'sd2; sdm_en = 0;
    adj = -17'sd8192;
    #1;
    check(u == 15'((96 * 65536 + 4096) / 256 + 192 - 8192),
          $sformatf("give-back: u = I + Kp e + a (u=%0d)", u));
    tick;
    adj = '0;
    check(integ == 23'(96 * 65536 + 4096 + 2048 - 32 * 65536),
          $sformatf("give-back: I = I + Ki e + a 256 (I=%0d)", integ));
    check(fine == 7'd65, $sformatf("give-back: the fine code of that edge carries it, 64.84 rounded (fine=%0d)", fine));
    adj = 17'sd8192;
    #1;
    check(u == 15'((96 * 65536 + 4096 + 2048 - 32 * 65536) / 256 + 192 + 8192),
          $sformatf("give-back +32: u (u=%0d)", u));
    tick;
    adj = '0;
    check(integ == 23'(96 * 65536 + 4096 + 4096), $sformatf("give-back +32: I back (I=%0d)", integ));
    sdm_en = 1;

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
