// yl_ctrl: the logic that acts in the loop (architecture.md, "Logic"; pins in docs/blocks.md).
//
// Clocked by the reference inverted (clk rises 10 ns after the reference edge). At each clk rising edge it reads
// the TDC (ph, c, h, sign latched by st after the PFD pulse), decodes the phase error e[k] (yl_tdc_decode),
// filters it (yl_pi: u[k] = Kp e[k] + Ki sum of e up to k-1) and registers the fine code through a first-order
// sigma-delta (yl_sdm), all at that same edge: half a reference cycle of latency (TDC_PIPE = 0), or one cycle
// more with the reading registered first (TDC_PIPE = 1). yl_lockdet watches e.
//
// Mode: MANUAL only. On start_i (while en_i is 1) it loads range, band, the integrator (fine with 16 fraction
// bits), the sigma-delta state, Kp, Ki, PHOFF, sdm_en and M from the preset ports, releases the TDC two cycles
// later, and the dividers two cycles after that on a reference edge, then tracks:
//
//   edge  k0    start seen: codes and gains loaded                                  (state RESTART)
//   edge  k0+2  the divider release is requested; div_rst_o falls at the next clk falling edge (k0+2.5),
//               the reference's rising edge, so that the dividers restart from a reference edge
//   edge  k0+3  tdc_rst_o falls: PFD, ring and counter leave their reset state half a cycle after the dividers, so
//               that the PFD meets the dividers' first edge (near the next reference edge) from its reset state
//               and reads the pair in their true order
//   edges k0+1..k0+6: readings only set P[k-1] (e not valid): the latches hold the state of before the reset
//               until the first strobe after it
//   edge  k0+6  state TRACK; edge k0+7 is the first reading that drives the PI and the lock detector (its code
//               comes out at k0+7, or at k0+8 with TDC_PIPE = 1)
//
// pd_o and ring_en_o follow en_i (the enable register): the bias and the ring run while the IP is enabled, so that a
// MANUAL start finds them settled. With manual_i = 1 the codes (range, band, fine, M) follow the preset ports while
// IDLE, so that the preset codes are in force from reset on: the DAC and ring settle before the start, and the start
// loads the same values, so no code changes when the loop starts (the review's R9: a code change at the start kicked
// the DAC's filtered bias). With manual_i = 0 IDLE holds the reset values. Every other output changes on clk rising
// except div_rst_o (clk falling).
// en_i = 0 returns to IDLE at once.
// Later states (next issue; the state enum leaves room for them): PD -> BIAS -> RANGE -> BAND -> FLL -> GAIN ->
// TRACK -> LOCKED, LOST, FAIL, and the APB register block that drives the preset ports. Rules they must keep, from
// the reviews (docs/review.md, doc/design_review.rst):
//   - each FLL and GAIN window starts with the PFD's pulse ended and the dividers restarted from a reference edge,
//     so that no window crosses the PFD's range or reads a pulse that ends after the sample (C3);
//   - after FLL, a fine code below 16 or above 111 counts as saturated: move one band and repeat FLL before GAIN (C5);
//   - after LOST, an FLL that saturates falls back to the range search, not only to the band search (C4);
//   - the band search keeps the nearer of the two bracketing bands (R4); DIVN written while enabled is refused (R8).
module yl_ctrl #(
  parameter int unsigned EW  = 8,   // width of e (signed), TDC LSB
  parameter int unsigned KPW = 12,  // width of Kp (1/256 fine LSB per TDC LSB)
  parameter int unsigned KIW = 16,  // width of Ki (1/65536 fine LSB per TDC LSB per cycle)
  parameter int unsigned FW  = 7,   // width of the fine code
  // 0: the codes update at the clk edge that samples the TDC (half a reference cycle of latency, the plan);
  // 1: the TDC reading is registered at that edge and the codes update one cycle later (1.5 cycles), which
  //    leaves a whole cycle for decode, PI and sigma-delta (see docs/design-notes.md on timing)
  parameter bit          TDC_PIPE = 1'b0
) (
  input  logic                 clk_i,        // reference inverted, 50 MHz
  input  logic                 rst_ni,       // asynchronous reset, active low (released synchronously outside)
  // control
  input  logic                 en_i,         // 1: enabled; 0: powered down, back to IDLE
  input  logic                 start_i,      // 1 in IDLE with en_i: load the presets and start
  input  logic                 lol_clr_i,    // 1: clear the sticky loss-of-lock flag
  input  logic                 manual_i,     // 1: MANUAL; while IDLE the codes follow the preset ports
  // TDC reading (analog edge, latched by st)
  input  logic [6:0]           ph_i,         // gated ring's phase latches (yl_gro)
  input  logic [5:0]           c_i,          // turn count (yl_gcnt)
  input  logic                 h_i,          // half-turn toggle bit (yl_gcnt)
  input  logic                 sign_i,       // 1 when the reference came first (yl_pfd)
  // presets, taken on start (MANUAL)
  input  logic [1:0]           range_i,      // coarse current range of the DAC
  input  logic [3:0]           band_i,       // capacitor band of the ring
  input  logic [FW+15:0]       integ_i,      // integrator start: fine code with 16 fraction bits
  input  logic [7:0]           sdm_acc_i,    // sigma-delta accumulator start
  input  logic                 sdm_en_i,     // 1: sigma-delta on the fine code; 0: rounded
  input  logic [KPW-1:0]       kp_i,         // Kp
  input  logic [KIW-1:0]       ki_i,         // Ki
  input  logic [5:0]           phoff_i,      // PHOFF: locked divider offset, TDC LSB
  input  logic [3:0]           m_i,          // M = N / 2, 6..10
  // codes and controls to the analog part
  output logic [1:0]           r_o,          // DAC coarse range (yl_idac r1..r0)
  output logic [3:0]           b_o,          // ring band (yl_ring b3..b0)
  output logic [FW-1:0]        f_o,          // DAC fine code (yl_idac f6..f0)
  output logic [3:0]           m_o,          // divider modulus M (yl_divn m3..m0)
  output logic                 pd_o,         // 1 while disabled: bias powered down (yl_bias)
  output logic                 ring_en_o,    // 1: the DCO ring runs (yl_ring en)
  output logic                 tdc_rst_o,    // 1: gated ring held at s = 4, counter cleared (yl_gro, yl_gcnt)
  output logic                 div_rst_o,    // 1: dividers held (yl_div2, yl_divn); changes on clk falling
  // status and observation
  output logic                 lock_o,       // locked
  output logic                 lol_o,        // loss of lock, sticky
  output logic signed [EW-1:0] e_o,          // e[k] of the last edge, 0 when not valid
  output logic                 e_valid_o,    // e_o holds a phase error
  output logic [3:0]           state_o       // sequencer state (state_e)
);

  // Sequencer states. MANUAL uses IDLE, RESTART and TRACK. The next issue adds, with these names:
  // BIAS (1 us after pd falls), RANGE, BAND, FLL, GAIN, LOCKED, LOST, FAIL, and the APB register block.
  typedef enum logic [3:0] {
    StIdle    = 4'd0,  // idle: TDC and dividers held, codes at reset values (pd, ring_en follow en_i)
    StRestart = 4'd1,  // presets loaded; TDC, then dividers released; readings not valid
    StTrack   = 4'd2   // PI tracking
  } state_e;

  localparam logic [2:0] SEQ_DIV_GO = 3'd1;  // at the edge seq = 1 (k0+2) the divider release is requested
  localparam logic [2:0] SEQ_TDC_GO = 3'd2;  // at the edge seq = 2 (k0+3) tdc_rst falls (PFD, ring, counter)
  localparam logic [2:0] SEQ_TRACK  = 3'd5;  // at the edge seq = 5 (k0+6) TRACK begins

  state_e        state_q;
  logic [2:0]    seq_q;
  logic          go;  // start seen this edge

  assign go = (state_q == StIdle) && en_i && start_i;

  // ---- registers loaded on start -------------------------------------------------------------------------
  logic [1:0]     r_q;
  logic [3:0]     b_q;
  logic [3:0]     m_q;
  logic [KPW-1:0] kp_q;
  logic [KIW-1:0] ki_q;
  logic [5:0]     phoff_q;
  logic           sdm_en_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      r_q      <= 2'd0;
      b_q      <= 4'd8;   // mid band, where the band search starts
      m_q      <= 4'd10;  // N = 20, 1.0 GHz
      kp_q     <= '0;
      ki_q     <= '0;
      phoff_q  <= 6'd4;   // the plan's default offset, 4 TDC LSB
      sdm_en_q <= 1'b1;
    end else if (go) begin
      r_q      <= range_i;
      b_q      <= band_i;
      m_q      <= m_i;
      kp_q     <= kp_i;
      ki_q     <= ki_i;
      phoff_q  <= phoff_i;
      sdm_en_q <= sdm_en_i;
    end
  end

  // ---- sequencer -----------------------------------------------------------------------------------------
  logic tdc_rst_q, div_req_q, div_rst_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= StIdle;
      seq_q     <= '0;
      tdc_rst_q <= 1'b1;
      div_req_q <= 1'b1;
    end else if (!en_i) begin
      state_q   <= StIdle;
      seq_q     <= '0;
      tdc_rst_q <= 1'b1;
      div_req_q <= 1'b1;
    end else begin
      case (state_q)
        StIdle: begin
          if (start_i) begin
            state_q   <= StRestart;
            seq_q     <= '0;
          end
        end
        StRestart: begin
          seq_q <= seq_q + 3'd1;
          if (seq_q == SEQ_TDC_GO) begin
            tdc_rst_q <= 1'b0;
          end
          if (seq_q == SEQ_DIV_GO) begin
            div_req_q <= 1'b0;
          end
          if (seq_q == SEQ_TRACK) begin
            state_q <= StTrack;
          end
        end
        StTrack: begin
          state_q <= StTrack;  // MANUAL tracks until disabled
        end
        default: begin
          state_q <= StIdle;
        end
      endcase
    end
  end

  // div_rst is retimed on clk falling, the reference's rising edge.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_rst_q <= 1'b1;
    end else begin
      div_rst_q <= div_req_q;
    end
  end

  // ---- TDC decode, PI, sigma-delta, lock detector --------------------------------------------------------
  logic                 tracking;  // this edge's reading drives the loop
  logic signed [EW-1:0] e;
  logic                 e_valid;
  logic [FW+7:0]        u;
  logic [FW-1:0]        fine_sdm;  // the sigma-delta's fine code

  assign tracking = (state_q == StTrack) && en_i;

  // the reading the decode sees: straight from the pins, or registered one cycle (TDC_PIPE)
  logic [6:0] rd_ph;
  logic [5:0] rd_c;
  logic       rd_h;
  logic       rd_sign;
  logic       rd_track;  // the reading was taken while tracking

  if (TDC_PIPE) begin : g_tdc_pipe
    logic [6:0] ph_q;
    logic [5:0] c_q;
    logic       h_q, sign_q, track_q;

    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        ph_q    <= '0;
        c_q     <= '0;
        h_q     <= 1'b0;
        sign_q  <= 1'b0;
        track_q <= 1'b0;
      end else begin
        ph_q    <= ph_i;
        c_q     <= c_i;
        h_q     <= h_i;
        sign_q  <= sign_i;
        track_q <= tracking;
      end
    end

    assign rd_ph    = ph_q;
    assign rd_c     = c_q;
    assign rd_h     = h_q;
    assign rd_sign  = sign_q;
    assign rd_track = track_q && tracking;
  end else begin : g_tdc_direct
    assign rd_ph    = ph_i;
    assign rd_c     = c_i;
    assign rd_h     = h_i;
    assign rd_sign  = sign_i;
    assign rd_track = tracking;
  end

  // Observation ports of the sub-blocks that leave no pin here (the model reads them inside).
  logic [3:0]     unused_s;
  logic [9:0]     unused_p;
  logic [9:0]     unused_d;
  logic [FW+15:0] unused_integ;
  logic [7:0]     unused_acc;

  yl_tdc_decode #(
    .EW     (EW)
  ) u_decode (
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .ph_i     (rd_ph),
    .c_i      (rd_c),
    .h_i      (rd_h),
    .sign_i   (rd_sign),
    .phoff_i  (phoff_q),
    .restart_i(!rd_track),
    .s_o      (unused_s),
    .p_o      (unused_p),
    .d_o      (unused_d),
    .e_o      (e),
    .valid_o  (e_valid)
  );

  yl_pi #(
    .EW (EW),
    .KPW(KPW),
    .KIW(KIW),
    .FW (FW)
  ) u_pi (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .load_i (go),
    .integ_i(integ_i),
    .e_i    (e),
    .valid_i(e_valid),
    .kp_i   (kp_q),
    .ki_i   (ki_q),
    .u_o    (u),
    .integ_o(unused_integ)
  );

  yl_sdm #(
    .FW(FW)
  ) u_sdm (
    .clk_i (clk_i),
    .rst_ni(rst_ni),
    .en_i  (go ? sdm_en_i : sdm_en_q),
    .load_i(go),
    .acc_i (sdm_acc_i),
    .u_i   (u),
    .fine_o(fine_sdm),
    .acc_o (unused_acc)
  );

  yl_lockdet #(
    .EW(EW)
  ) u_lockdet (
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .en_i     (rd_track),
    .clr_i    (!tracking),
    .lol_clr_i(lol_clr_i),
    .e_i      (e),
    .valid_i  (e_valid),
    .lock_o   (lock_o),
    .lol_o    (lol_o)
  );

  // ---- observation ---------------------------------------------------------------------------------------
  logic signed [EW-1:0] e_q;
  logic                 e_valid_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      e_q       <= '0;
      e_valid_q <= 1'b0;
    end else begin
      e_q       <= e;
      e_valid_q <= e_valid;
    end
  end

  // while IDLE in MANUAL the preset codes drive the analog part directly (in force from reset); from the start on, the
  // registers loaded from the same ports
  logic idle_manual;
  assign idle_manual = (state_q == StIdle) && manual_i;

  assign r_o       = idle_manual ? range_i : r_q;
  assign b_o       = idle_manual ? band_i : b_q;
  assign f_o       = idle_manual ? integ_i[FW+15:16] : fine_sdm;
  assign m_o       = idle_manual ? m_i : m_q;
  assign pd_o      = ~en_i;
  assign ring_en_o = en_i;
  assign tdc_rst_o = tdc_rst_q;
  assign div_rst_o = div_rst_q;
  assign e_o       = e_q;
  assign e_valid_o = e_valid_q;
  assign state_o   = state_q;

endmodule
