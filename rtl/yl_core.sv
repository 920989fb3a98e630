// ---------------------------------------------------------------------------------------------------------------
// yl_core.sv   loop logic below the registers
// ---------------------------------------------------------------------------------------------------------------
module yl_core #(
  parameter int unsigned EW  = 8,   // e width
  parameter int unsigned KPW = 12,  // Kp width
  parameter int unsigned KIW = 16,  // Ki width
  parameter int unsigned FW  = 7,   // fine code width
  parameter int unsigned LOCK_OFS = 4  // locked interval, TDC LSB
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  // control
  input  logic                 en_i,
  input  logic                 start_i,
  input  logic                 lol_clr_i,
  input  logic                 manual_i,
  input  logic                 auto_relock_i,
  // TDC reading and divider
  input  logic [6:0]           ph_i,
  input  logic [5:0]           c_i,
  input  logic                 h_i,
  input  logic                 sign_i,
  input  logic                 div_i,
  // presets (MANUAL)
  input  logic [1:0]           range_i,
  input  logic [3:0]           band_i,
  input  logic [2:0]           trk_i,
  input  logic [FW+15:0]       integ_i,
  input  logic [7:0]           sdm_acc_i,
  input  logic                 sdm_en_i,
  input  logic [KPW-1:0]       kp_i,
  input  logic [KIW-1:0]       ki_i,
  input  logic [5:0]           phoff_i,
  input  logic [3:0]           m_i,
  // configuration
  input  logic [7:0]           settle_i,
  input  logic [15:0]          trkstep_i,
  input  logic [7:0]           fllk_i,
  input  logic [3:0]           lock_tol_i,
  input  logic [6:0]           lock_cyc_i,
  input  logic [5:0]           lol_tol_i,
  input  logic [3:0]           lol_cyc_i,
  // codes and controls
  output logic [1:0]           r_o,
  output logic [3:0]           b_o,
  output logic [2:0]           t_o,
  output logic [FW-1:0]        f_o,
  output logic [3:0]           m_o,
  output logic                 pd_o,
  output logic                 ring_en_o,
  output logic                 tdc_rst_o,
  output logic                 div_rst_o,
  // status and observation
  output logic                 lock_o,
  output logic                 lol_o,
  output logic                 cal_done_o,
  output logic                 cal_fail_o,
  output logic                 trk_limit_o,
  output logic [11:0]          g_o,
  output logic [KPW-1:0]       kp_o,
  output logic [KIW-1:0]       ki_o,
  output logic [FW+15:0]       integ_o,
  output logic signed [EW-1:0] e_o,
  output logic                 e_valid_o,
  output logic [3:0]           state_o
);

  // ---- registers loaded on start ------------------------------------------------------------------------------
  logic       go;
  logic [3:0] m_q;
  logic [5:0] phoff_q;
  logic       sdm_en_q;

  assign go = (state_o == 4'd0) && en_i && start_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      m_q      <= 4'd10;  // N = 20
      phoff_q  <= 6'd4;   // until the first start
      sdm_en_q <= 1'b1;
    end else if (go) begin
      m_q      <= m_i;
      phoff_q  <= phoff_i;
      sdm_en_q <= sdm_en_i;
    end
  end

  // ---- readings -----------------------------------------------------------------------------------------------
  logic seq_meas, seq_track;
  logic meas, tracking;

  assign meas     = seq_meas && en_i;
  assign tracking = seq_track && en_i;

  // ---- edge k: pins registered --------------------------------------------------------------------------------
  logic [6:0] rd_ph_q;
  logic [5:0] rd_c_q;
  logic       rd_h_q, rd_sign_q;
  logic       rd_meas_q;   // taken measuring
  logic       rd_track_q;  // taken tracking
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

  // Drop a reading once the state that took it ends: a window's restart discards it.
  assign rd_meas  = rd_meas_q && meas;
  assign rd_track = rd_track_q && tracking;

  // ---- edge k+1: decoded --------------------------------------------------------------------------------------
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

  logic signed [EW-1:0] e_q;      // 0 when not tracking
  logic                 e_trk_q;  // valid, taken tracking

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      e_q     <= '0;
      e_trk_q <= 1'b0;
    end else begin
      e_q     <= rd_track ? e : '0;
      e_trk_q <= e_valid && rd_track;
    end
  end

  // ---- divider count ------------------------------------------------------------------------------------------
  logic [7:0] cnt;

  yl_divcnt u_divcnt (
    .div_i (div_i),
    .clk_i (clk_i),
    .rst_ni(rst_ni),
    .cnt_o (cnt)
  );

  // ---- sequencer ----------------------------------------------------------------------------------------------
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

  // Retime div_rst to clk falling, the reference's rising edge: the dividers restart from a reference edge.
  logic div_rst_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_rst_q <= 1'b1;
    end else begin
      div_rst_q <= div_req || !en_i;
    end
  end

  // ---- edge k+2: PI, sigma-delta, lock detector ---------------------------------------------------------------
  logic [FW+7:0]      unused_u;  // yl_sdm takes u carry-save
  logic [FW+7:0]      us, uc;
  logic               u_lo, u_hi;
  logic [FW-1:0]  fine_sdm;  // sigma-delta's code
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
    .valid_i(1'b1),     // e_q is 0 when not valid; the PI is loaded before it acts again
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

  // presets in force from reset while IDLE in MANUAL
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
