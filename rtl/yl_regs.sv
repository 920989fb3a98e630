// ---------------------------------------------------------------------------------------------------------------
// yl_regs.sv   APB-style register block
// ---------------------------------------------------------------------------------------------------------------
module yl_regs #(
  parameter int unsigned KPW = 12,
  parameter int unsigned KIW = 16,
  parameter int unsigned FW  = 7
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  // APB
  input  logic                 psel_i,
  input  logic                 penable_i,
  input  logic                 pwrite_i,
  input  logic [7:0]           paddr_i,
  input  logic [31:0]          pwdata_i,
  output logic [31:0]          prdata_o,
  output logic                 pready_o,
  output logic                 pslverr_o,
  // to the core
  output logic                 en_o,
  output logic                 start_o,        // one cycle
  output logic                 manual_o,
  output logic                 sdm_en_o,
  output logic                 auto_relock_o,
  output logic                 lol_clr_o,      // one cycle
  output logic [3:0]           m_o,
  output logic [1:0]           range_o,
  output logic [3:0]           band_o,
  output logic [2:0]           trk_o,
  output logic [FW+15:0]       integ_o,
  output logic [7:0]           sdm_acc_o,
  output logic [KPW-1:0]       kp_o,
  output logic [KIW-1:0]       ki_o,
  output logic [5:0]           phoff_o,
  output logic [7:0]           settle_o,
  output logic [15:0]          trkstep_o,
  output logic [7:0]           fllk_o,
  output logic [3:0]           lock_tol_o,
  output logic [6:0]           lock_cyc_o,
  output logic [5:0]           lol_tol_o,
  output logic [3:0]           lol_cyc_o,
  // from the core
  input  logic                 lock_i,
  input  logic                 lol_i,
  input  logic                 cal_done_i,
  input  logic                 cal_fail_i,
  input  logic                 trk_limit_i,
  input  logic [3:0]           state_i,
  input  logic [1:0]           r_i,
  input  logic [3:0]           b_i,
  input  logic [2:0]           t_i,
  input  logic [FW-1:0]        f_i,
  input  logic [KPW-1:0]       kp_i,
  input  logic [KIW-1:0]       ki_i,
  input  logic [11:0]          g_i,
  input  logic signed [7:0]    e_i,
  input  logic                 e_valid_i,
  input  logic [FW+15:0]       integ_i
);

  localparam logic [31:0] ID = 32'h594C_0100;

  localparam logic [7:0] A_CTRL = 8'h00, A_DIVN = 8'h04, A_STATUS = 8'h08, A_CODES = 8'h0C, A_GAIN = 8'h10,
                         A_PHOFF = 8'h14, A_LOCKCFG = 8'h18, A_ID = 8'h1C, A_INTEG = 8'h20, A_SETTLE = 8'h24,
                         A_TRKSTEP = 8'h28, A_CALCFG = 8'h2C, A_GMEAS = 8'h30, A_OBS = 8'h34, A_INTEG_RD = 8'h38;

  // writable bits
  localparam logic [31:0] W_CTRL = 32'h0000_001F, W_DIVN = 32'h0000_001F, W_STATUS = 32'h0000_0008,
                          W_CODES = 32'h0007_3F7F, W_GAIN = 32'hFFFF_0FFF, W_PHOFF = 32'h0000_003F,
                          W_LOCKCFG = 32'h0F3F_7F0F, W_INTEG = 32'h00FF_FFFF, W_SETTLE = 32'h0000_00FF,
                          W_TRKSTEP = 32'h0000_FFFF, W_CALCFG = 32'h0000_00FF;

  // ---- registers ----------------------------------------------------------------------------------------------
  logic            en_q, manual_q, sdm_en_q, relock_q, start_q, lol_clr_q;
  logic [4:0]      n_q;
  logic [6:0]      fine_q;
  logic [3:0]      band_q;
  logic [1:0]      range_q;
  logic [2:0]      trk_q;
  logic [KPW-1:0]  kp_q;
  logic [KIW-1:0]  ki_q;
  logic [5:0]      phoff_q;
  logic [3:0]      lock_tol_q;
  logic [6:0]      lock_cyc_q;
  logic [5:0]      lol_tol_q;
  logic [3:0]      lol_cyc_q;
  logic [15:0]     frac_q;
  logic [7:0]      acc_q;
  logic [7:0]      settle_q;
  logic [15:0]     trkstep_q;
  logic [7:0]      fllk_q;

  // ---- access decode ------------------------------------------------------------------------------------------
  logic        access, wr;
  logic        known;      // address in the map
  logic [31:0] wmask;      // writable bits
  logic        bad_write;  // refused write
  logic [4:0]  n_new;

  assign access = psel_i && penable_i;
  assign n_new  = pwdata_i[4:0];

  always_comb begin
    known = 1'b1;
    wmask = '0;
    case (paddr_i)
      A_CTRL:     wmask = W_CTRL;
      A_DIVN:     wmask = W_DIVN;
      A_STATUS:   wmask = W_STATUS;
      A_CODES:    wmask = W_CODES;
      A_GAIN:     wmask = W_GAIN;
      A_PHOFF:    wmask = W_PHOFF;
      A_LOCKCFG:  wmask = W_LOCKCFG;
      A_INTEG:    wmask = W_INTEG;
      A_SETTLE:   wmask = W_SETTLE;
      A_TRKSTEP:  wmask = W_TRKSTEP;
      A_CALCFG:   wmask = W_CALCFG;
      A_ID, A_GMEAS, A_OBS, A_INTEG_RD: wmask = '0;
      default:    known = 1'b0;
    endcase
  end

  always_comb begin
    bad_write = 1'b0;
    if (wmask == '0) begin
      bad_write = 1'b1;  // wholly read-only
    end else if ((pwdata_i & ~wmask) != '0) begin
      bad_write = 1'b1;  // read-only or reserved bit
    end else begin
      case (paddr_i)
        A_CTRL:    bad_write = en_q && (pwdata_i[2] != manual_q);
        A_DIVN:    bad_write = en_q || n_new[0] || (n_new < 5'd12) || (n_new > 5'd20);
        A_CODES, A_GAIN, A_INTEG: bad_write = !manual_q;
        A_LOCKCFG: bad_write = (pwdata_i[14:8] == '0) || (pwdata_i[27:24] == '0);
        A_CALCFG:  bad_write = (pwdata_i[7:0] == '0);
        default:   bad_write = 1'b0;
      endcase
    end
  end

  assign wr        = access && pwrite_i && known && !bad_write;
  assign pready_o  = 1'b1;
  assign pslverr_o = access && (!known || (pwrite_i && bad_write));

  // ---- writes -------------------------------------------------------------------------------------------------
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      en_q       <= 1'b0;
      manual_q   <= 1'b0;
      sdm_en_q   <= 1'b1;
      relock_q   <= 1'b1;
      start_q    <= 1'b0;
      lol_clr_q  <= 1'b0;
      n_q        <= 5'd20;
      fine_q     <= 7'd64;
      band_q     <= 4'd8;
      range_q    <= 2'd0;
      trk_q      <= 3'd4;
      kp_q       <= '0;
      ki_q       <= '0;
      phoff_q    <= 6'd10;   // stretch + 4 LSB at tt
      lock_tol_q <= 4'd4;
      lock_cyc_q <= 7'd32;
      lol_tol_q  <= 6'd40;    // a 6 fine-LSB frequency step in lock peaks at 32 TDC LSB at ff (13 at ss)
      lol_cyc_q  <= 4'd4;
      frac_q     <= '0;
      acc_q      <= '0;
      settle_q   <= 8'd10;   // 200 ns
      trkstep_q  <= 16'h0B00;  // 11.0 fine LSB: at most the DAC's step (11.4 to 11.9)
      fllk_q     <= 8'd32;   // G0 = 0.5
    end else begin
      start_q   <= wr && (paddr_i == A_CTRL) && pwdata_i[1] && pwdata_i[0];
      lol_clr_q <= wr && (paddr_i == A_STATUS) && pwdata_i[3];
      if (wr) begin
        case (paddr_i)
          A_CTRL: begin
            en_q     <= pwdata_i[0];
            manual_q <= pwdata_i[2];
            sdm_en_q <= pwdata_i[3];
            relock_q <= pwdata_i[4];
          end
          A_DIVN:  n_q <= n_new;
          A_CODES: begin
            fine_q  <= pwdata_i[6:0];
            band_q  <= pwdata_i[11:8];
            range_q <= pwdata_i[13:12];
            trk_q   <= pwdata_i[18:16];
          end
          A_GAIN: begin
            kp_q <= pwdata_i[KPW-1:0];
            ki_q <= pwdata_i[16+KIW-1:16];
          end
          A_PHOFF: phoff_q <= pwdata_i[5:0];
          A_LOCKCFG: begin
            lock_tol_q <= pwdata_i[3:0];
            lock_cyc_q <= pwdata_i[14:8];
            lol_tol_q  <= pwdata_i[21:16];
            lol_cyc_q  <= pwdata_i[27:24];
          end
          A_INTEG: begin
            frac_q <= pwdata_i[15:0];
            acc_q  <= pwdata_i[23:16];
          end
          A_SETTLE:  settle_q <= pwdata_i[7:0];
          A_TRKSTEP: trkstep_q <= pwdata_i[15:0];
          A_CALCFG:  fllk_q <= pwdata_i[7:0];
          default: ;
        endcase
      end
    end
  end

  // ---- reads --------------------------------------------------------------------------------------------------
  logic idle_manual;
  assign idle_manual = manual_q && (state_i == 4'd0);

  always_comb begin
    prdata_o = '0;
    if (access && !pwrite_i) begin
      case (paddr_i)
        A_CTRL:     prdata_o = {27'd0, relock_q, sdm_en_q, manual_q, 1'b0, en_q};
        A_DIVN:     prdata_o = {27'd0, n_q};
        A_STATUS:   prdata_o = {20'd0, state_i, 3'd0, trk_limit_i, lol_i, cal_fail_i, cal_done_i, lock_i};
        A_CODES:    prdata_o = {13'd0, t_i, 2'd0, r_i, b_i, 1'b0, f_i};
        A_GAIN:     prdata_o = idle_manual ? {ki_q, 4'd0, kp_q} : {ki_i, 4'd0, kp_i};
        A_PHOFF:    prdata_o = {26'd0, phoff_q};
        A_LOCKCFG:  prdata_o = {4'd0, lol_cyc_q, 2'd0, lol_tol_q, 1'b0, lock_cyc_q, 4'd0, lock_tol_q};
        A_ID:       prdata_o = ID;
        A_INTEG:    prdata_o = {8'd0, acc_q, frac_q};
        A_SETTLE:   prdata_o = {24'd0, settle_q};
        A_TRKSTEP:  prdata_o = {16'd0, trkstep_q};
        A_CALCFG:   prdata_o = {24'd0, fllk_q};
        A_GMEAS:    prdata_o = {20'd0, g_i};
        A_OBS:      prdata_o = {23'd0, e_valid_i, e_i};
        A_INTEG_RD: prdata_o = {9'd0, integ_i};
        default:    prdata_o = '0;
      endcase
    end
  end

  // ---- to the core --------------------------------------------------------------------------------------------
  assign en_o          = en_q;
  assign start_o       = start_q;
  assign manual_o      = manual_q;
  assign sdm_en_o      = sdm_en_q;
  assign auto_relock_o = relock_q;
  assign lol_clr_o     = lol_clr_q;
  assign m_o           = n_q[4:1];
  assign range_o       = range_q;
  assign band_o        = band_q;
  assign trk_o         = trk_q;
  assign integ_o       = {fine_q, frac_q};
  assign sdm_acc_o     = acc_q;
  assign kp_o          = kp_q;
  assign ki_o          = ki_q;
  assign phoff_o       = phoff_q;
  assign settle_o      = settle_q;
  assign trkstep_o     = trkstep_q;
  assign fllk_o        = fllk_q;
  assign lock_tol_o    = lock_tol_q;
  assign lock_cyc_o    = lock_cyc_q;
  assign lol_tol_o     = lol_tol_q;
  assign lol_cyc_o     = lol_cyc_q;

endmodule
