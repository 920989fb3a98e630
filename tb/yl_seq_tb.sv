// ---------------------------------------------------------------------------------------------------------------
// yl_seq_tb.sv   automatic sequence around a behavioural plant
// ---------------------------------------------------------------------------------------------------------------
// Times in ns, frequencies in GHz.
`timescale 1ns / 1ps

module yl_seq_tb;

  // ---- core ---------------------------------------------------------------------------------------------------
  logic              clk = 1'b1;
  logic              rst_n;
  logic              en;
  logic              start;
  logic              lol_clr;
  logic [6:0]        ph;
  logic [5:0]        c;
  logic              h;
  logic              sign;
  logic              div = 1'b0;
  logic [1:0]        r;
  logic [3:0]        b;
  logic [2:0]        t;
  logic [6:0]        f;
  logic [3:0]        m;
  logic              pd, ring_en, tdc_rst, div_rst, lock, lol, e_valid, cal_done, cal_fail, trk_limit;
  logic signed [7:0] e;
  logic [3:0]        state;
  logic [11:0]       g, kp;
  logic [15:0]       ki;
  logic [22:0]       integ;
  logic              relock = 1'b1;

  localparam logic [7:0]  SETTLE  = 8'd10;
  localparam logic [15:0] TRKSTEP = 16'h1E00;  // 30.0 fine LSB: the plant's tracking step (KT / KF)

  yl_core dut (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .en_i         (en),
    .start_i      (start),
    .lol_clr_i    (lol_clr),
    .manual_i     (1'b0),
    .auto_relock_i(relock),
    .ph_i         (ph),
    .c_i          (c),
    .h_i          (h),
    .sign_i       (sign),
    .div_i        (div),
    .range_i      (2'd0),
    .band_i       (4'd0),
    .trk_i        (3'd4),
    .integ_i      (23'd0),
    .sdm_acc_i    (8'd0),
    .sdm_en_i     (1'b1),
    .kp_i         (12'd0),
    .ki_i         (16'd0),
    .phoff_i      (6'd10),
    .m_i          (4'd10),
    .settle_i     (SETTLE),
    .trkstep_i    (TRKSTEP),
    .fllk_i       (8'd32),
    .lock_tol_i   (4'd4),
    .lock_cyc_i   (7'd32),
    .lol_tol_i    (6'd40),
    .lol_cyc_i    (4'd4),
    .r_o          (r),
    .b_o          (b),
    .t_o          (t),
    .f_o          (f),
    .m_o          (m),
    .pd_o         (pd),
    .ring_en_o    (ring_en),
    .tdc_rst_o    (tdc_rst),
    .div_rst_o    (div_rst),
    .lock_o       (lock),
    .lol_o        (lol),
    .cal_done_o   (cal_done),
    .cal_fail_o   (cal_fail),
    .trk_limit_o  (trk_limit),
    .g_o          (g),
    .kp_o         (kp),
    .ki_o         (ki),
    .integ_o      (integ),
    .e_o          (e),
    .e_valid_o    (e_valid),
    .state_o      (state)
  );

  localparam logic [3:0] ST_IDLE = 4'd0, ST_RANGE = 4'd4, ST_BAND = 4'd5, ST_FLL = 4'd6, ST_GAIN = 4'd7,
                         ST_LOCKED = 4'd10, ST_FAIL = 4'd12;

  int n_pass = 0;
  int n_fail = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      n_pass++;
    end else begin
      n_fail++;
      $display("FAIL: %s", what);
    end
  endtask

  // ---- clock and cycle count ----------------------------------------------------------------------------------
  longint cyc = 0;
  always #10 clk = ~clk;
  always @(posedge clk) cyc <= cyc + 1;

  // ---- plant parameters ---------------------------------------------------------------------------------------
  real F0 = 0.693, KF = 0.001, KT = 0.03, KB = 0.07, LSB = 0.040;
  real RM[4] = '{1.0, 1.5, 2.25, 3.4};
  real TAU = 30.0, DIV_DLY = 0.375, ST_DLY = 2.75;
  real STRETCH;  // PHOFF - 4 LSB
  real phase_ofs = 0.0;  // case P: where the DCO's edges fall against the reference at a divider release

  function automatic real law(input int rr, input int bb, input int tt, input int ff);
    return F0 * RM[rr] * (1.0 + KF * (ff - 64)) * (1.0 + KT * (tt - 4)) / (1.0 + KB * bb);
  endfunction

  // ---- DCO and divider ----------------------------------------------------------------------------------------
  real theta = 0.0, t_last = 0.0, f_now = 0.5, f_code = 0.5, lag0 = 0.0, t_code = 0.0, theta_next = 0.0;
  int  r_prev = -1, b_prev = -1, mm = 10;
  bit  div_on = 1'b0;

  always @(clk) begin : dco
    real tn, t_end, f_old;
    #0.001;
    theta  = theta + f_now * ($realtime - t_last);
    t_last = $realtime;
    f_old  = f_now;
    f_code = law(r, b, t, f);
    if (r != r_prev || b != b_prev) begin  // a range or band step: the DAC and bank settle from the old frequency
      lag0   = f_old - f_code;
      t_code = $realtime;
      r_prev = r;
      b_prev = b;
    end
    f_now = f_code + lag0 * $exp(-($realtime + 5.0 - t_code) / TAU);
    if (!clk) begin  // the reference edge
      if (div_on && div_rst) begin
        div_on = 1'b0;
      end else if (!div_on && !div_rst) begin
        div_on     = 1'b1;
        mm         = m;
        theta_next = $ceil(theta + phase_ofs) - phase_ofs + 2 * mm - 2;
      end
    end
    t_end = $realtime + 10.0;  // this block's share: up to the next one's start
    while (div_on) begin
      tn = t_last + (theta_next - theta) / f_now;
      if (tn >= t_end) break;
      if (tn > $realtime) #(tn - $realtime);
      theta  = theta_next;
      t_last = $realtime;
      div <= #(DIV_DLY) 1'b1;
      div <= #(DIV_DLY + 1.0) 1'b0;
      theta_next = theta_next + 2 * mm;
    end
  end

  // ---- PFD, gated ring, latches -------------------------------------------------------------------------------
  real ring = 4.5;
  bit  pend = 1'b0, first_ref = 1'b0;
  real t_first = 0.0;
  int  viol = 0;
  real x_min = 0.0, x_max = 0.0;

  function automatic logic [13:0] ring_enc(input longint pa);  // {ph, c, h} of the ring at state pa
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
    return {q ^ 7'b0101010, 6'(cc % 64), (ss <= 7) ? cc[0] : ~cc[0]};
  endfunction

  initial {ph, c, h} = ring_enc(4);
  initial sign = 1'b0;

  always @(posedge tdc_rst) begin
    pend = 1'b0;
    ring = 4.5;
    {ph, c, h} = ring_enc(4);
  end

  task automatic pfd(input bit is_ref);
    real iv, xs;
    if (tdc_rst) return;
    if (!pend) begin
      pend      = 1'b1;
      first_ref = is_ref;
      t_first   = $realtime;
    end else if (first_ref != is_ref) begin
      iv   = $realtime - t_first;
      ring = ring + (iv + STRETCH) / LSB;
      pend = 1'b0;
      {ph, c, h} <= #(STRETCH + ST_DLY) ring_enc(longint'($floor(ring)));
      sign       <= #(STRETCH + ST_DLY) first_ref;
      xs = first_ref ? iv : -iv;
      if (state == ST_FLL || state == ST_GAIN) begin
        if (xs > 6.5 || xs < -9.5) viol++;
        if (xs < x_min) x_min = xs;
        if (xs > x_max) x_max = xs;
      end
    end else if (state == ST_FLL || state == ST_GAIN) begin
      viol++;  // the same input twice: the interval is past a whole cycle
    end
  endtask

  always @(negedge clk) pfd(1'b1);
  always @(posedge div) pfd(1'b0);

  // ---- monitors -----------------------------------------------------------------------------------------------
  longint last_code_cyc = 0;
  int     r9_bad = 0, c5_bad = 0, r8_bad = 0, gain_entries = 0, counts = 0;
  logic [3:0] state_d = 4'd0;
  logic [1:0] r_d = 2'd0;
  logic [3:0] b_d = 4'd0;
  logic       lol_d = 1'b0;
  logic       cph_d = 1'b0;
  logic [6:0] f_at_gain;

  always @(posedge clk) begin
    #0.5;
    if (r !== r_d || b !== b_d) last_code_cyc = cyc;
    // a count window opens (RANGE, BAND) or the FLL's windows begin: the settling wait has passed
    if ((state == ST_RANGE || state == ST_BAND || state == ST_FLL) && dut.u_seq.ph_q && !cph_d) begin
      counts++;
      if (cyc - last_code_cyc < longint'(SETTLE) + 2) r9_bad++;
    end
    if (state == ST_GAIN && state_d != ST_GAIN) begin
      gain_entries++;
      f_at_gain = dut.u_seq.fc_q;
      if (dut.u_seq.fc_q < 7'd16 || dut.u_seq.fc_q > 7'd111) c5_bad++;
    end
    if (lol && !lol_d && state_d != ST_LOCKED) r8_bad++;
    cph_d   = (state == ST_RANGE || state == ST_BAND || state == ST_FLL) && dut.u_seq.ph_q;
    state_d = state;
    r_d     = r;
    b_d     = b;
    lol_d   = lol;
  end

  // ---- cases --------------------------------------------------------------------------------------------------
  longint k_start, k_lock;
  bit     seen_range;

  task automatic cold_start(input real f0, input real kf, input real lsb);
    F0 = f0; KF = kf; LSB = lsb; STRETCH = 6.0 * LSB;
    en = 1'b0; start = 1'b0; lol_clr = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    viol = 0; r9_bad = 0; c5_bad = 0; r8_bad = 0; gain_entries = 0; counts = 0; x_min = 0.0; x_max = 0.0;
    @(posedge clk) #1 begin en = 1'b1; start = 1'b1; end
    @(posedge clk) #1 start = 1'b0;
    k_start = cyc;
    k_lock = -1;
    while (cyc - k_start < 4000 && state != ST_LOCKED && state != ST_FAIL) @(posedge clk);
    #1;
    if (state == ST_LOCKED) k_lock = cyc - k_start;
  endtask

  function automatic real plant_g;  // TDC LSB a cycle a fine LSB at the calibrated code
    return 20.0 * KF / (1.0 + KF * (real'(dut.u_seq.fc_q) - 64.0)) / LSB;
  endfunction

  task automatic common(input string name);
    $display("%s windows: PFD intervals in FLL and GAIN %.2f .. %.2f ns; %0d counts and FLL starts", name, x_min,
             x_max, counts);
    check(viol == 0, $sformatf("%s: no PFD interval outside -9.5..6.5 ns in FLL or GAIN: %0d (%.2f .. %.2f ns)",
                               name, viol, x_min, x_max));
    check(r9_bad == 0 && counts > 0, $sformatf("%s: every count and FLL start waits SETTLE + 2 cycles: %0d of %0d early",
                                                name, r9_bad, counts));
    check(c5_bad == 0, $sformatf("%s: fine in 16..111 at every GAIN start", name));
    check(r8_bad == 0, $sformatf("%s: lol rises only in LOCKED", name));
  endtask

  task automatic locks(input string name);
    real gm, gp;
    check(k_lock > 0 && k_lock <= 1000, $sformatf("%s: locked at %0d cycles (%.2f us; <= 20 us)", name, k_lock,
                                                  real'(k_lock) * 0.02));
    check(cal_done && !cal_fail, $sformatf("%s: cal_done, no cal_fail", name));
    gm = real'(g) / 256.0;
    gp = plant_g();
    check(gm > 0.92 * gp && gm < 1.08 * gp, $sformatf("%s: G %.4f against the plant's %.4f (within 8 %%)", name, gm, gp));
    $display("%s: lock %0d cycles = %.2f us; r %0d b %0d fine_c %0d; G %.4f (plant %.4f, %+.1f %%); Kp %0d Ki %0d",
             name, k_lock, real'(k_lock) * 0.02, r, b, dut.u_seq.fc_q, gm, gp, 100.0 * (gm / gp - 1.0), kp, ki);
  endtask

  int  t0, steps, step_bad, lol_seen;
  real fs;
  bit  pend_step;
  logic [22:0] i_before;
  logic [2:0]  t_before;

  initial begin
    rst_n = 1'b0; en = 1'b0; start = 1'b0; lol_clr = 1'b0; STRETCH = 6.0 * LSB;

    // ---- A: nominal -------------------------------------------------------------------------------------------
    cold_start(0.693, 0.001, 0.040);
    locks("A nominal");
    common("A");
    repeat (300) @(posedge clk);
    #1 check(lock && !lol && state == ST_LOCKED, "A: holds lock 300 cycles");

    // ---- E: 10 % jump -----------------------------------------------------------------------------------------
    F0 = F0 * 1.10;
    seen_range = 1'b0;
    k_start = cyc;
    while (cyc - k_start < 4000 && !(seen_range && state == ST_LOCKED) && state != ST_FAIL) begin
      @(posedge clk);
      if (state == ST_RANGE) seen_range = 1'b1;
    end
    #1;
    check(lol, "E: lol after a 10 % jump, sticky");
    check(seen_range, "E: the FLL after LOST saturated and fell back to RANGE");
    check(state == ST_LOCKED && !cal_fail, $sformatf("E: locked again after %0d cycles (%.2f us)", cyc - k_start,
                                                     real'(cyc - k_start) * 0.02));
    common("E");
    $display("E 10 %% jump: relocked after %0d cycles = %.2f us at r %0d b %0d fine_c %0d", cyc - k_start,
             real'(cyc - k_start) * 0.02, r, b, dut.u_seq.fc_q);
    @(posedge clk) #1 lol_clr = 1'b1;
    @(posedge clk) #1 lol_clr = 1'b0;
    check(!lol, "E: lol cleared");

    // ---- F: slow drift ----------------------------------------------------------------------------------------
    t0 = t; steps = 0; step_bad = 0; lol_seen = 0;
    fs = F0;
    pend_step = 1'b0;
    for (int k = 0; k < 3000; k++) begin
      @(posedge clk);
      F0 = fs * (1.0 - 0.08 * real'(k) / 3000.0);
      #1;
      if (pend_step) begin  // the edge just past stepped t: the integrator gave back TRKSTEP at it
        steps++;
        if ($abs(real'(integ) - real'(i_before) + 30.0 * 65536.0) > 3.0 * 65536.0 || t != t_before + 3'd1) step_bad++;
      end
      pend_step = dut.u_seq.step_up_q || dut.u_seq.step_dn_q;  // decided at this edge, taken at the next
      i_before  = integ;
      t_before  = t;
      if (lol) lol_seen++;
    end
    check(steps > 0 && step_bad == 0, $sformatf("F: each of %0d steps moved t up and gave back 30 fine LSB within 3 at that edge (%0d off)",
                                                steps, step_bad));
    check(t > t0, $sformatf("F: the tracking code stepped up (t %0d -> %0d) as the DCO slowed", t0, t));
    check(lol_seen == 0 && state == ST_LOCKED, "F: no lol while tracking");
    check(integ[22:16] >= 7'd32 - 7'd2 && integ[22:16] <= 7'd95 + 7'd2,
          $sformatf("F: fine kept near its middle half (%0d)", integ[22:16]));
    $display("F drift 8 %%: t %0d -> %0d, fine at the end %0d", t0, t, integ[22:16]);

    // ---- E2: 2 % jump -----------------------------------------------------------------------------------------
    F0 = F0 * 1.02;
    seen_range = 1'b0;
    k_start = cyc;
    while (cyc - k_start < 200 && state == ST_LOCKED) @(posedge clk);
    while (cyc - k_start < 4000 && state != ST_LOCKED && state != ST_FAIL) begin
      @(posedge clk);
      if (state == ST_RANGE || state == ST_BAND) seen_range = 1'b1;
    end
    #1;
    check(lol && state == ST_LOCKED && !seen_range,
          $sformatf("E2: 2 %% jump: lol, relocked through FLL without a range or band search (%0d cycles)", cyc - k_start));
    common("E2");
    $display("E2 2 %% jump: relocked after %0d cycles = %.2f us at r %0d b %0d fine_c %0d", cyc - k_start,
             real'(cyc - k_start) * 0.02, r, b, dut.u_seq.fc_q);

    // ---- E3: 1.9x jump ----------------------------------------------------------------------------------------
    F0 = F0 * 1.9;
    seen_range = 1'b0;
    k_start = cyc;
    t0 = r;
    while (cyc - k_start < 200 && state == ST_LOCKED) @(posedge clk);
    while (cyc - k_start < 4000 && state != ST_LOCKED && state != ST_FAIL) begin
      @(posedge clk);
      if (state == ST_RANGE) seen_range = 1'b1;
    end
    #1;
    check(seen_range && state == ST_LOCKED && r < t0,
          $sformatf("E3: 1.9x: relocked through RANGE in a lower range (%0d -> %0d) after %0d cycles", t0, r,
                    cyc - k_start));
    common("E3");
    $display("E3 1.9x jump: relocked after %0d cycles = %.2f us at r %0d b %0d fine_c %0d", cyc - k_start,
             real'(cyc - k_start) * 0.02, r, b, dut.u_seq.fc_q);

    // ---- H: no auto relock ------------------------------------------------------------------------------------
    relock = 1'b0;
    @(posedge clk) #1 lol_clr = 1'b1;
    @(posedge clk) #1 lol_clr = 1'b0;
    F0 = F0 * 1.02;
    seen_range = 1'b0;
    k_start = cyc;
    while (cyc - k_start < 200 && state == ST_LOCKED) @(posedge clk);
    while (cyc - k_start < 4000 && state != ST_LOCKED && state != ST_FAIL) begin
      @(posedge clk);
      if (state != 4'd9 && state != 4'd11 && state != ST_LOCKED) seen_range = 1'b1;  // not TRACK, LOST
    end
    #1;
    check(lol && state == ST_LOCKED && !seen_range,
          $sformatf("H: auto_relock 0, 2 %% jump: lol, LOST, TRACK, LOCKED again with no search (%0d cycles)",
                    cyc - k_start));
    relock = 1'b1;

    // ---- B: target within a band step -------------------------------------------------------------------------
    cold_start((1.0 + 0.07 * 8.25) / 2.25, 0.001, 0.040);
    locks("B 8.25");
    common("B 8.25");
    check(b == 4'd8, $sformatf("B 8.25: the nearer band 8 kept (got %0d)", b));
    cold_start((1.0 + 0.07 * 8.75) / 2.25, 0.001, 0.040);
    locks("B 8.75");
    common("B 8.75");
    check(b == 4'd9, $sformatf("B 8.75: the nearer band 9 kept (got %0d)", b));

    // ---- C: loop gain -----------------------------------------------------------------------------------------
    cold_start(0.693, 0.001, 0.0286);
    locks("C G 0.7");
    common("C G 0.7");
    cold_start(0.693, 0.001, 0.0667);
    locks("C G 0.3");
    common("C G 0.3");

    // ---- P: starting phase ------------------------------------------------------------------------------------
    for (int i = 1; i < 4; i++) begin
      phase_ofs = 0.25 * real'(i);
      cold_start(0.693, 0.001, 0.040);
      locks($sformatf("P phase %.2f", phase_ofs));
      common($sformatf("P phase %.2f", phase_ofs));
    end
    phase_ofs = 0.0;

    // ---- D: target out of reach -------------------------------------------------------------------------------
    cold_start(0.25, 0.001, 0.040);
    check(state == ST_FAIL && cal_fail && !lock && !cal_done, $sformatf("D: FAIL, no lock (state %0d)", state));
    check(r == 2'd3, "D: the fastest range was kept");
    common("D");

    // ---- G: weak fine DAC -------------------------------------------------------------------------------------
    cold_start((1.0 + 0.07 * 8.5) / 2.25, 0.0003, 0.040);
    check(state == ST_FAIL && cal_fail && !lock, $sformatf("G: FAIL (state %0d)", state));
    check(dut.u_seq.tried_q, "G: FAIL only after the neighbour band was tried");
    common("G");

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
