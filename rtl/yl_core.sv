// ---------------------------------------------------------------------------------------------------------------
// yl_core.sv   the loop's logic below the registers
// ---------------------------------------------------------------------------------------------------------------
// The product's top, rtl/yl_ctrl.sv, drives its preset and configuration ports from the APB registers; the loop
// bench's co-simulation top, tb/yl_cosim.sv, drives them from plusargs (MANUAL, in force from reset).
//
// Clocked by the reference inverted (clk rises 10 ns after the reference edge). The reading of reference edge k
// goes through three registers, one clk edge each, so that each stage has a whole cycle:
//
//   edge k    the TDC's pins (ph, c, h, sign, latched by st after the PFD pulse) registered
//   edge k+1  decoded (yl_tdc_decode) into e[k], registered; the sequencer and the lock detector take it here
//   edge k+2  filtered (yl_pi: u = Kp' e[k] + Ki' sum of e up to k-1) and the fine code registered through a
//             first-order sigma-delta (yl_sdm): it acts 2.5 reference cycles after reference edge k
//
// yl_lockdet watches e; yl_divcnt counts divider edges; yl_seq sequences the calibration (range, band, FLL, gain)
// and the tracking step.
//
// MANUAL (manual_i = 1): on start_i (while en_i is 1) it loads range, band, the tracking code, the integrator (fine
// with 16 fraction bits), the sigma-delta state, Kp, Ki, PHOFF, sdm_en and M from the preset ports, releases the
// TDC two cycles later, and the dividers two cycles after that on a reference edge, then tracks:
//
//   edge  k0    start seen: codes and gains loaded                                  (state RESTART)
//   edge  k0+2  the divider release is requested; div_rst_o falls at the next clk falling edge (k0+2.5),
//               the reference's rising edge, so that the dividers restart from a reference edge
//   edge  k0+3  tdc_rst_o falls: PFD, ring and counter leave their reset state half a cycle after the dividers, so
//               that the PFD meets the dividers' first edge (near the next reference edge) from its reset state
//               and reads the pair in their true order
//   edges k0+1..k0+6: readings only set P[k-1] (e not valid): the latches hold the state of before the reset
//               until the first strobe after it
//   edge  k0+6  state MTRACK; the reading of edge k0+7 is the first that drives the PI and the lock detector: its
//               e is registered at k0+8 and its code comes out at k0+9
//
// Every FLL and GAIN window and the automatic TRACK start restart the same way (yl_seq).
// pd_o and ring_en_o follow en_i (the enable register): the bias and the ring run while the IP is enabled, so that a
// MANUAL start finds them settled. With manual_i = 1 the codes (range, band, tracking, fine, M) follow the preset
// ports while IDLE, so that the preset codes are in force from reset on: the DAC and ring settle before the start,
// and the start loads the same values, so no code changes when the loop starts. With manual_i = 0 IDLE holds the
// sequencer's values. Every other output changes on clk rising except div_rst_o (clk falling). en_i = 0 returns to
// IDLE at once.
module yl_core #(
  parameter int unsigned EW  = 8,   // width of e (signed), TDC LSB
  parameter int unsigned KPW = 12,  // width of Kp (1/256 fine LSB per TDC LSB)
  parameter int unsigned KIW = 16,  // width of Ki (1/65536 fine LSB per TDC LSB per cycle)
  parameter int unsigned FW  = 7,   // width of the fine code
  parameter int unsigned LOCK_OFS = 4  // the locked interval, TDC LSB (PHOFF = the PFD's stretch + LOCK_OFS)
) (
  input  logic                 clk_i,          // reference inverted, 50 MHz
  input  logic                 rst_ni,         // asynchronous reset, active low (released synchronously outside)
  // control
  input  logic                 en_i,           // 1: enabled; 0: powered down, back to IDLE
  input  logic                 start_i,        // 1 in IDLE with en_i: start (MANUAL: load the presets)
  input  logic                 lol_clr_i,      // 1: clear the sticky loss-of-lock flag
  input  logic                 manual_i,       // 1: MANUAL; while IDLE the codes follow the preset ports
  input  logic                 auto_relock_i,  // 1: LOST relocks through FLL, GAIN, TRACK
  // TDC reading (analog edge, latched by st) and the divider's output
  input  logic [6:0]           ph_i,           // gated ring's phase latches (yl_gro)
  input  logic [5:0]           c_i,            // turn count (yl_gcnt)
  input  logic                 h_i,            // half-turn toggle bit (yl_gcnt)
  input  logic                 sign_i,         // 1 when the reference came first (yl_pfd)
  input  logic                 div_i,          // divider output (yl_divn), counted in its own domain
  // presets, taken on start (MANUAL)
  input  logic [1:0]           range_i,        // coarse current range of the DAC
  input  logic [3:0]           band_i,         // capacitor band of the ring
  input  logic [2:0]           trk_i,          // tracking code of the DAC
  input  logic [FW+15:0]       integ_i,        // integrator start: fine code with 16 fraction bits
  input  logic [7:0]           sdm_acc_i,      // sigma-delta accumulator start
  input  logic                 sdm_en_i,       // 1: sigma-delta on the fine code; 0: rounded
  input  logic [KPW-1:0]       kp_i,           // Kp
  input  logic [KIW-1:0]       ki_i,           // Ki
  input  logic [5:0]           phoff_i,        // PHOFF: locked divider offset, TDC LSB (taken on start)
  input  logic [3:0]           m_i,            // M = N / 2, 6..10 (taken on start)
  // configuration (registers; read continuously)
  input  logic [7:0]           settle_i,       // DAC settling after a range or band step, reference cycles
  input  logic [15:0]          trkstep_i,      // fine LSB (8 fraction bits) that one tracking step adds
  input  logic [7:0]           fllk_i,         // FLL gain 16 / G0
  input  logic [3:0]           lock_tol_i,     // lock detector (LOCKCFG)
  input  logic [6:0]           lock_cyc_i,
  input  logic [5:0]           lol_tol_i,
  input  logic [3:0]           lol_cyc_i,
  // codes and controls to the analog part
  output logic [1:0]           r_o,            // DAC coarse range (yl_idac r1..r0)
  output logic [3:0]           b_o,            // ring band (yl_ring b3..b0)
  output logic [2:0]           t_o,            // DAC tracking code (yl_idac t2..t0)
  output logic [FW-1:0]        f_o,            // DAC fine code (yl_idac f6..f0)
  output logic [3:0]           m_o,            // divider modulus M (yl_divn m3..m0)
  output logic                 pd_o,           // 1 while disabled: bias powered down (yl_bias)
  output logic                 ring_en_o,      // 1: the DCO ring runs (yl_ring en)
  output logic                 tdc_rst_o,      // 1: gated ring held at s = 4, counter cleared (yl_gro, yl_gcnt)
  output logic                 div_rst_o,      // 1: dividers held (yl_div2, yl_divn); changes on clk falling
  // status and observation
  output logic                 lock_o,         // locked
  output logic                 lol_o,          // loss of lock, sticky
  output logic                 cal_done_o,     // the calibration reached LOCKED
  output logic                 cal_fail_o,     // FAIL
  output logic                 trk_limit_o,    // tracking code at its end with fine past a quarter
  output logic [11:0]          g_o,            // G measured by GAIN, 8 fraction bits
  output logic [KPW-1:0]       kp_o,           // Kp in force
  output logic [KIW-1:0]       ki_o,           // Ki in force
  output logic [FW+15:0]       integ_o,        // the integrator
  output logic signed [EW-1:0] e_o,            // e[k] of the last edge, 0 when not valid
  output logic                 e_valid_o,      // e_o holds a phase error
  output logic [3:0]           state_o         // sequencer state (yl_seq)
);

  // ---- registers loaded on start -------------------------------------------------------------------------
  logic       go;
  logic [3:0] m_q;
  logic [5:0] phoff_q;
  logic       sdm_en_q;

  assign go = (state_o == 4'd0) && en_i && start_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      m_q      <= 4'd10;  // N = 20, 1.0 GHz
      phoff_q  <= 6'd4;   // the plan's default offset, 4 TDC LSB
      sdm_en_q <= 1'b1;
    end else if (go) begin
      m_q      <= m_i;
      phoff_q  <= phoff_i;
      sdm_en_q <= sdm_en_i;
    end
  end

  // ---- readings --------------------------------------------------------------------------------------------
  logic seq_meas, seq_track;  // the sequencer's: readings valid; the loop tracks
  logic meas, tracking;

  assign meas     = seq_meas && en_i;
  assign tracking = seq_track && en_i;

  // ---- edge k: the TDC's pins registered, with what the loop was doing when they were taken --------------
  logic [6:0] rd_ph_q;
  logic [5:0] rd_c_q;
  logic       rd_h_q, rd_sign_q;
  logic       rd_meas_q;   // taken while measuring
  logic       rd_track_q;  // taken while tracking
  logic       rd_meas, rd_track;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rd_ph_q    <= '0;
      rd_c_q     <= '0;
      rd_h_q     <= 1'b0;
      rd_sign_q  <= 1'b0;
      rd_meas_q  <= 1'b0;
      rd_track_q <= 1'b0;
    end else begin
      rd_ph_q    <= ph_i;
      rd_c_q     <= c_i;
      rd_h_q     <= h_i;
      rd_sign_q  <= sign_i;
      rd_meas_q  <= meas;
      rd_track_q <= tracking;
    end
  end

  // a reading counts only while the state that took it still holds (a window's restart drops it)
  assign rd_meas  = rd_meas_q && meas;
  assign rd_track = rd_track_q && tracking;

  // ---- edge k+1: decoded and registered ----------------------------------------------------------------------
  logic signed [EW-1:0] e;
  logic                 e_valid;
  logic [9:0]           d;
  logic [3:0]           unused_s;
  logic [9:0]           unused_p;

  yl_tdc_decode #(
    .EW      (EW),
    .LOCK_OFS(LOCK_OFS)
  ) u_decode (
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .ph_i     (rd_ph_q),
    .c_i      (rd_c_q),
    .h_i      (rd_h_q),
    .sign_i   (rd_sign_q),
    .phoff_i  (phoff_q),
    .restart_i(!rd_meas),
    .s_o      (unused_s),
    .p_o      (unused_p),
    .d_o      (d),
    .e_o      (e),
    .valid_o  (e_valid)
  );

  logic signed [EW-1:0] e_q;      // e[k] for the PI, the lock detector and OBS: 0 when not tracking
  logic                 e_trk_q;  // e_q is valid and was taken while tracking

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      e_q     <= '0;
      e_trk_q <= 1'b0;
    end else begin
      e_q     <= rd_track ? e : '0;
      e_trk_q <= e_valid && rd_track;
    end
  end

  // ---- divider count ---------------------------------------------------------------------------------------
  logic [7:0] cnt;

  yl_divcnt u_divcnt (
    .div_i (div_i),
    .clk_i (clk_i),
    .rst_ni(rst_ni),
    .cnt_o (cnt)
  );

  // ---- sequencer ---------------------------------------------------------------------------------------------
  logic                 lock;
  logic [FW-1:0]        seq_fine, fine_c;
  logic                 seq_loop, load, load_auto, div_req, slip;
  logic signed [FW+9:0] adj;
  logic [KPW-1:0]       kp;
  logic [KIW-1:0]       ki;
  logic [FW+15:0]       integ;
  logic [1:0]           seq_r;
  logic [3:0]           seq_b;
  logic [2:0]           seq_t;

  yl_seq #(
    .FW      (FW),
    .KPW     (KPW),
    .KIW     (KIW),
    .LOCK_OFS(LOCK_OFS)
  ) u_seq (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .en_i         (en_i),
    .start_i      (start_i),
    .manual_i     (manual_i),
    .auto_relock_i(auto_relock_i),
    .range_i      (range_i),
    .band_i       (band_i),
    .trk_i        (trk_i),
    .kp_i         (kp_i),
    .ki_i         (ki_i),
    .settle_i     (settle_i),
    .trkstep_i    (trkstep_i),
    .fllk_i       (fllk_i),
    .phoff_i      (phoff_q),
    .d_i          (d),
    .sign_i       (rd_sign_q),
    .valid_i      (e_valid),
    .cnt_i        (cnt),
    .lock_i       (lock),
    .fi_i         (integ[FW+15:16]),
    .r_o          (seq_r),
    .b_o          (seq_b),
    .t_o          (seq_t),
    .fine_o       (seq_fine),
    .loop_o       (seq_loop),
    .load_o       (load),
    .load_auto_o  (load_auto),
    .fine_c_o     (fine_c),
    .adj_o        (adj),
    .tdc_rst_o    (tdc_rst_o),
    .div_req_o    (div_req),
    .meas_o       (seq_meas),
    .track_o      (seq_track),
    .slip_o       (slip),
    .kp_o         (kp),
    .ki_o         (ki),
    .g_o          (g_o),
    .cal_done_o   (cal_done_o),
    .cal_fail_o   (cal_fail_o),
    .trk_limit_o  (trk_limit_o),
    .state_o      (state_o)
  );

  // div_rst is retimed on clk falling, the reference's rising edge.
  logic div_rst_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_rst_q <= 1'b1;
    end else begin
      div_rst_q <= div_req || !en_i;
    end
  end

  // ---- edge k+2: PI, sigma-delta; the lock detector on e[k] ------------------------------------------------
  logic [FW+7:0]      unused_u;  // u saturated (the sigma-delta takes it in carry-save form)
  logic [FW+7:0]      us, uc;
  logic               u_lo, u_hi;
  logic [FW-1:0]  fine_sdm;  // the sigma-delta's fine code
  logic [FW+15:0] load_integ;
  logic [7:0]     load_acc;
  logic [7:0]     unused_acc;

  assign load_integ = load_auto ? {fine_c, 16'h0000} : integ_i;
  assign load_acc   = load_auto ? 8'h00 : sdm_acc_i;

  yl_pi #(
    .EW (EW),
    .KPW(KPW),
    .KIW(KIW),
    .FW (FW)
  ) u_pi (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .load_i (load),
    .integ_i(load_integ),
    .e_i    (e_q),
    .valid_i(1'b1),     // e_q is 0 for a reading that is not valid or not taken while tracking, so it adds
                        // nothing; when tracking stops, fine is the sequencer's and the PI is loaded before it acts
    .kp_i   (kp),
    .ki_i   (ki),
    .adj_i  (adj),
    .u_o    (unused_u),
    .us_o   (us),
    .uc_o   (uc),
    .lo_o   (u_lo),
    .hi_o   (u_hi),
    .integ_o(integ)
  );

  yl_sdm #(
    .FW(FW)
  ) u_sdm (
    .clk_i (clk_i),
    .rst_ni(rst_ni),
    .en_i  (go ? sdm_en_i : sdm_en_q),
    .load_i(load),
    .acc_i (load_acc),
    .us_i  (us),
    .uc_i  (uc),
    .lo_i  (u_lo),
    .hi_i  (u_hi),
    .fine_o(fine_sdm),
    .acc_o (unused_acc)
  );

  yl_lockdet #(
    .EW(EW)
  ) u_lockdet (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .en_i      (tracking),
    .clr_i     (!tracking),
    .lol_clr_i (lol_clr_i),
    .slip_i    (slip),
    .lock_tol_i(lock_tol_i),
    .lock_cyc_i(lock_cyc_i),
    .lol_tol_i (lol_tol_i),
    .lol_cyc_i (lol_cyc_i),
    .e_i       (e_q),
    .valid_i   (e_trk_q),
    .lock_o    (lock),
    .lol_o     (lol_o)
  );

  // while IDLE in MANUAL the preset codes drive the analog part directly (in force from reset); from the start on, the
  // registers loaded from the same ports
  logic idle_manual;
  assign idle_manual = (state_o == 4'd0) && manual_i;

  assign r_o       = idle_manual ? range_i : seq_r;
  assign b_o       = idle_manual ? band_i : seq_b;
  assign t_o       = idle_manual ? trk_i : seq_t;
  assign f_o       = idle_manual ? integ_i[FW+15:16] : seq_loop ? fine_sdm : seq_fine;
  assign m_o       = idle_manual ? m_i : m_q;
  assign pd_o      = ~en_i;
  assign ring_en_o = en_i;
  assign div_rst_o = div_rst_q;
  assign lock_o    = lock;
  assign kp_o      = kp;
  assign ki_o      = ki;
  assign integ_o   = integ;
  assign e_o       = e_q;
  assign e_valid_o = e_trk_q;

endmodule
