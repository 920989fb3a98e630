// ---------------------------------------------------------------------------------------------------------------
// yl_ctrl.sv   logic top: APB registers over the core
// ---------------------------------------------------------------------------------------------------------------
module yl_ctrl (
  input  logic        clk_i,
  input  logic        rst_ni,
  // APB
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,
  // from the analog part
  input  logic [6:0]  ph_i,
  input  logic [5:0]  c_i,
  input  logic        h_i,
  input  logic        sign_i,
  input  logic        div_i,
  // to the analog part
  output logic [1:0]  r_o,
  output logic [3:0]  b_o,
  output logic [2:0]  t_o,
  output logic [6:0]  f_o,
  output logic [3:0]  m_o,
  output logic        pd_o,
  output logic        ring_en_o,
  output logic        tdc_rst_o,
  output logic        div_rst_o,
  // to the SoC
  output logic        clk50_o,
  output logic        lock_o,
  output logic        lol_o
);

  // ---- reset: asserted asynchronously, released on clk --------------------------------------------------------
  logic [1:0] rst_sync_q;
  logic       rst_n;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_sync_q <= 2'b00;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_n = rst_sync_q[1];

  // ---- registers ----------------------------------------------------------------------------------------------
  logic              en, start, manual, sdm_en, relock, lol_clr;
  logic [3:0]        m;
  logic [1:0]        range_p;
  logic [3:0]        band_p;
  logic [2:0]        trk_p;
  logic [22:0]       integ_p;
  logic [7:0]        acc_p;
  logic [11:0]       kp_p, kp;
  logic [15:0]       ki_p, ki;
  logic [5:0]        phoff;
  logic [7:0]        settle, fllk;
  logic [15:0]       trkstep;
  logic [3:0]        lock_tol, lol_cyc;
  logic [6:0]        lock_cyc;
  logic [5:0]        lol_tol;
  logic              lock, lol, cal_done, cal_fail, trk_limit, e_valid;
  logic [3:0]        state;
  logic [11:0]       g;
  logic signed [7:0] e;
  logic [22:0]       integ;

  yl_regs u_regs (
    .clk_i        (clk_i),
    .rst_ni       (rst_n),
    .psel_i       (psel_i),
    .penable_i    (penable_i),
    .pwrite_i     (pwrite_i),
    .paddr_i      (paddr_i),
    .pwdata_i     (pwdata_i),
    .prdata_o     (prdata_o),
    .pready_o     (pready_o),
    .pslverr_o    (pslverr_o),
    .en_o         (en),
    .start_o      (start),
    .manual_o     (manual),
    .sdm_en_o     (sdm_en),
    .auto_relock_o(relock),
    .lol_clr_o    (lol_clr),
    .m_o          (m),
    .range_o      (range_p),
    .band_o       (band_p),
    .trk_o        (trk_p),
    .integ_o      (integ_p),
    .sdm_acc_o    (acc_p),
    .kp_o         (kp_p),
    .ki_o         (ki_p),
    .phoff_o      (phoff),
    .settle_o     (settle),
    .trkstep_o    (trkstep),
    .fllk_o       (fllk),
    .lock_tol_o   (lock_tol),
    .lock_cyc_o   (lock_cyc),
    .lol_tol_o    (lol_tol),
    .lol_cyc_o    (lol_cyc),
    .lock_i       (lock),
    .lol_i        (lol),
    .cal_done_i   (cal_done),
    .cal_fail_i   (cal_fail),
    .trk_limit_i  (trk_limit),
    .state_i      (state),
    .r_i          (r_o),
    .b_i          (b_o),
    .t_i          (t_o),
    .f_i          (f_o),
    .kp_i         (kp),
    .ki_i         (ki),
    .g_i          (g),
    .e_i          (e),
    .e_valid_i    (e_valid),
    .integ_i      (integ)
  );

  // ---- core ---------------------------------------------------------------------------------------------------
  yl_core u_core (
    .clk_i        (clk_i),
    .rst_ni       (rst_n),
    .en_i         (en),
    .start_i      (start),
    .lol_clr_i    (lol_clr),
    .manual_i     (manual),
    .auto_relock_i(relock),
    .ph_i         (ph_i),
    .c_i          (c_i),
    .h_i          (h_i),
    .sign_i       (sign_i),
    .div_i        (div_i),
    .range_i      (range_p),
    .band_i       (band_p),
    .trk_i        (trk_p),
    .integ_i      (integ_p),
    .sdm_acc_i    (acc_p),
    .sdm_en_i     (sdm_en),
    .kp_i         (kp_p),
    .ki_i         (ki_p),
    .phoff_i      (phoff),
    .m_i          (m),
    .settle_i     (settle),
    .trkstep_i    (trkstep),
    .fllk_i       (fllk),
    .lock_tol_i   (lock_tol),
    .lock_cyc_i   (lock_cyc),
    .lol_tol_i    (lol_tol),
    .lol_cyc_i    (lol_cyc),
    .r_o          (r_o),
    .b_o          (b_o),
    .t_o          (t_o),
    .f_o          (f_o),
    .m_o          (m_o),
    .pd_o         (pd_o),
    .ring_en_o    (ring_en_o),
    .tdc_rst_o    (tdc_rst_o),
    .div_rst_o    (div_rst_o),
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

  assign clk50_o = clk_i;
  assign lock_o  = lock;
  assign lol_o   = lol;

endmodule
