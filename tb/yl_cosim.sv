// ---------------------------------------------------------------------------------------------------------------
// yl_cosim.sv   yl_core wrapped for ngspice's d_cosim
// ---------------------------------------------------------------------------------------------------------------
// Not synthesised. The shim maps a vector big-endian: list the nodes from the top bit down.
`timescale 1ps / 1ps

module yl_cosim (
  input  logic [16:0] in_i,   // adc_bridge (docs/blocks.md, section 8)
  output logic [31:0] out_o   // dac_bridge (docs/blocks.md, section 8)
);

  logic        clk;
  logic        rst_n;
  logic        start;
  logic [7:0]  edges_q;

  // presets
  logic [1:0]  range_p;
  logic [3:0]  band_p;
  logic [6:0]  fine_p;
  logic [15:0] frac_p;
  logic [7:0]  sdm_p;
  logic        sdm_en_p;
  logic [11:0] kp_p;
  logic [15:0] ki_p;
  logic [5:0]  phoff_p;
  logic [3:0]  m_p;
  logic [7:0]  boot_p;
  int unsigned release_ps;

  function automatic int unsigned arg(input string name, input int unsigned dflt, input int unsigned max);
    int unsigned v;
    if ($value$plusargs({name, "=%d"}, v)) begin
      if (v > max) begin
        $display("yl_cosim: ERROR +%s=%0d is above %0d; %0d taken", name, v, max, max);
        v = max;
      end
    end else begin
      $display("yl_cosim: +%s not given, default %0d", name, dflt);
      v = dflt;
    end
    return v;
  endfunction

  initial begin
    range_p  = 2'(arg("range", 0, 3));
    band_p   = 4'(arg("band", 8, 15));
    fine_p   = 7'(arg("fine", 64, 127));
    frac_p   = 16'(arg("frac", 0, 65535));
    sdm_p    = 8'(arg("sdm", 0, 255));
    sdm_en_p = 1'(arg("sdm_en", 1, 1));
    kp_p     = 12'(arg("kp", 66, 4095));   // alpha = 0.128 at G = 0.5
    ki_p     = 16'(arg("ki", 429, 65535));  // rho = alpha^2 / 5
    phoff_p  = 6'(arg("phoff", 4, 63));
    m_p      = 4'(arg("m", 10, 15));
    boot_p   = 8'(arg("boot", 1, 255));
    release_ps = arg("release", 1, 1000000);
    if (release_ps == 0) begin
      $display("yl_cosim: ERROR +release=0; 1 taken");
      release_ps = 1;
    end
    if (m_p < 4'd6 || m_p > 4'd10) begin
      $display("yl_cosim: ERROR +m=%0d is outside 6..10 (N = 12..20)", m_p);
    end
    if (boot_p == 8'd0) begin
      $display("yl_cosim: ERROR +boot=0; 1 taken");
      boot_p = 8'd1;
    end
    $display("yl_cosim: range=%0d band=%0d fine=%0d frac=%0d sdm=%0d sdm_en=%0d kp=%0d ki=%0d phoff=%0d m=%0d boot=%0d release=%0d",
             range_p, band_p, fine_p, frac_p, sdm_p, sdm_en_p, kp_p, ki_p, phoff_p, m_p, boot_p, release_ps);
    rst_n = 1'b0;
    #(release_ps) rst_n = 1'b1;
  end

  assign clk = in_i[16];

  // clk rising edges after reset (the bridge's first value at time 0 is not an edge)
  initial edges_q = 8'd0;
  always @(posedge clk) begin
    if (rst_n && edges_q != 8'hff) begin
      edges_q <= edges_q + 8'd1;
    end
  end

  assign start = (edges_q == boot_p - 8'd1);

  logic [1:0]        r;
  logic [3:0]        b;
  logic [2:0]        t;
  logic [6:0]        f;
  logic [3:0]        m;
  logic              pd, ring_en, tdc_rst, div_rst, lock, lol, e_valid;
  logic signed [7:0] e;
  logic [3:0]        state;
  logic              cal_done, cal_fail, trk_limit;
  logic [11:0]       g;
  logic [11:0]       kp;
  logic [15:0]       ki;
  logic [22:0]       integ;

  yl_core u_core (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .en_i          (1'b1),
    .start_i       (start),
    .lol_clr_i     (1'b0),
    .manual_i      (1'b1),     // presets in force from reset
    .auto_relock_i (1'b0),
    .ph_i          (in_i[14:8]),
    .c_i           (in_i[7:2]),
    .h_i           (in_i[1]),
    .sign_i        (in_i[0]),
    .div_i         (in_i[15]),
    .range_i       (range_p),
    .band_i        (band_p),
    .trk_i         (3'd4),     // the tracking code's mid code
    .integ_i       ({fine_p, frac_p}),
    .sdm_acc_i     (sdm_p),
    .sdm_en_i      (sdm_en_p),
    .kp_i          (kp_p),
    .ki_i          (ki_p),
    .phoff_i       (phoff_p),
    .m_i           (m_p),
    .settle_i      (8'd10),
    .trkstep_i     (16'h0B00),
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
    .kp_o          (kp),
    .ki_o          (ki),
    .integ_o       (integ),
    .e_o           (e),
    .e_valid_o     (e_valid),
    .state_o       (state)
  );

  assign out_o = {r, b, f, m, pd, ring_en, tdc_rst, div_rst, lock, lol, e_valid, e};

endmodule
