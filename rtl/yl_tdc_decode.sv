// ---------------------------------------------------------------------------------------------------------------
// yl_tdc_decode.sv   gated-ring TDC reading to the phase error
// ---------------------------------------------------------------------------------------------------------------
//   q(k) = ph(k) xor (k odd)                     normalised latches
//   s    = ones(q) if q(0) = 1, else 14 - ones(q) state in the turn, 1..14
//   c'   = c - 1 if s in 12..14 and h != 1 - c(0) (counted early)
//          c + 1 if s in 1..3   and h != c(0)     (not yet counted)
//   P[k] = (14 c' + s) mod 896                   total ring phase, 14 states a turn, 64 turns
//   D[k] = (P[k] - P[k-1]) mod 896               this reference cycle's pulse, in ring states (first-order shaped)
//   e[k] = sat(+-(D - S) - LOCK_OFS)             S = PHOFF - LOCK_OFS, the PFD's stretch; + when the reference led
//
// D holds the PFD's stretch S whichever edge came first, so it comes off before the sign is applied: e is then the
// signed interval less the locked offset, continuous and monotonic through zero (D - PHOFF with the reference first,
// PHOFF - 2 LOCK_OFS - D with the divider first). Taking -D - PHOFF for the divider first would jump by -2 S as the
// divider starts to lead. The pins come from a register (yl_core), so the decode has a whole clk cycle; D is
// needed in value only up to 127 (see below), P and D in full are observation ports. The first reading after reset,
// and every reading taken while restart_i is 1 (TDC or divider restart), only sets P[k-1]: valid_o is 0 and e_o 0.
module yl_tdc_decode #(
  parameter int unsigned EW    = 8,   // width of e (signed)
  parameter int unsigned E_SAT = 64,  // |e| limit in TDC LSB: one torn reading can't throw the loop
  parameter int unsigned LOCK_OFS = 4 // the locked interval, TDC LSB (PHOFF = stretch + LOCK_OFS)
) (
  input  logic                 clk_i,      // logic clock: the reference inverted, samples the TDC
  input  logic                 rst_ni,     // asynchronous reset, active low
  input  logic [6:0]           ph_i,       // gated ring's phase latches ph6..ph0 (yl_gro)
  input  logic [5:0]           c_i,        // latched turn count (yl_gcnt)
  input  logic                 h_i,        // latched half-turn toggle bit (yl_gcnt)
  input  logic                 sign_i,     // 1 when the reference came first (yl_pfd)
  input  logic [5:0]           phoff_i,    // PHOFF: locked offset of the divider edge, TDC LSB
  input  logic                 restart_i,  // 1: this reading only sets P[k-1] (ring or dividers restarting)
  output logic [3:0]           s_o,        // ring state s, 1..14
  output logic [9:0]           p_o,        // total phase P[k], 0..895
  output logic [9:0]           d_o,        // pulse length D[k], 0..895 ring states
  output logic signed [EW-1:0] e_o,        // phase error e[k], TDC LSB, saturated; 0 when not valid
  output logic                 valid_o     // e_o holds a phase error
);

  localparam int unsigned NSTATE = 14;           // ring states a turn
  localparam logic [6:0]  ODD    = 7'b0101010;   // stages 1, 3, 5 invert between latches

  // ---- state in the turn ----------------------------------------------------------------------------------
  logic [6:0] q;
  logic [3:0] ones;
  logic [3:0] s;

  assign q = ph_i ^ ODD;

  always_comb begin
    ones = '0;
    for (int k = 0; k < 7; k++) begin
      ones = ones + {3'b000, q[k]};
    end
  end

  assign s = q[0] ? ones : 4'(NSTATE) - ones;

  // ---- turn count, taken from h within 3 states of the count edge -----------------------------------------
  // The correction is folded into the state: s_adj = s + 14 corr, so that P = 14 c + s_adj.
  logic              near_top;  // s in 12..14: the count may have stepped early
  logic              near_bot;  // s in 1..3: the count may not have stepped yet
  logic              h_late;    // s in 12..14 and h = c(0): expected h = 1 - c(0) for s in 8..14
  logic              h_early;   // s in 1..3 and h != c(0): expected h = c(0) for s in 1..7
  logic signed [5:0] s_adj;     // s - 14 (counted early), s + 14 (not yet counted) or s: -2..17

  assign near_top = (s >= 4'd12);
  assign near_bot = (s <= 4'd3);
  assign h_late   = near_top && (h_i == c_i[0]);
  assign h_early  = near_bot && (h_i != c_i[0]);
  assign s_adj    = h_late  ? $signed({2'b00, s}) - 6'sd14 :
                    h_early ? $signed({2'b00, s}) + 6'sd14 : $signed({2'b00, s});

  // ---- the previous reading, registered raw; its phase is computed from registers ---------------------------
  logic [5:0]         c_prev_q;
  logic signed [5:0]  s_adj_prev_q;
  logic signed [11:0] p_prev_raw;  // 14 c[k-1] + s_adj[k-1]: -2..899
  logic [9:0]         p_prev;      // P[k-1], 0..895

  assign p_prev_raw = $signed({2'b00, c_prev_q, 4'b0000}) - $signed({5'b00000, c_prev_q, 1'b0})
                      + 12'(s_adj_prev_q);
  assign p_prev     = (p_prev_raw < 0) ? 10'(p_prev_raw + 12'sd896) :
                      (p_prev_raw >= 12'sd896) ? 10'(p_prev_raw - 12'sd896) : p_prev_raw[9:0];

  // ---- D = (P[k] - P[k-1]) mod 896 -------------------------------------------------------------------------
  // diff = 14 c + s_adj - P[k-1] lies in -897..899. The part that does not wait on the state, 14 c - P[k-1] + 14
  // corr, is formed beside the state's count, so that one adder follows it. Since 896 = 7 x 128, D = diff mod 896
  // is at most 127 exactly when diff / 128 (rounded down) is 0, -7 or 7, and then its value is diff's low 7 bits;
  // otherwise the phase error saturates (|e| <= E_SAT <= 64, PHOFF <= 63), so e needs D only up to 127.
  logic signed [11:0] base;                // 14 c - P[k-1]
  logic signed [11:0] base_late, base_early;
  logic signed [11:0] diff;
  logic [4:0]         diff_hi;
  logic [6:0]         d_sat;               // min(D, 127)

  assign base       = ($signed({2'b00, c_i, 4'b0000}) - $signed({5'b00000, c_i, 1'b0})) - $signed({2'b00, p_prev});
  assign base_late  = base - 12'sd14;
  assign base_early = base + 12'sd14;
  assign diff       = (h_late ? base_late : h_early ? base_early : base) + $signed({8'd0, s});
  assign diff_hi    = diff[11:7];
  assign d_sat      = ((diff_hi == 5'd0) || (diff_hi == 5'b11001) || (diff_hi == 5'd7)) ? diff[6:0] : 7'd127;

  // ---- e = +-(D - S) - LOCK_OFS, saturated: D - PHOFF (reference first), PHOFF - 2 LOCK_OFS - D (divider first)
  logic signed [9:0]    e_plus, e_minus;   // the two subtrahend and minuend choices, ready before D
  logic signed [9:0]    e_raw;
  logic signed [EW-1:0] e_sat;

  assign e_minus = $signed({4'b0000, phoff_i}) - $signed(10'(2 * LOCK_OFS));
  assign e_plus  = $signed({4'b0000, phoff_i});
  assign e_raw   = sign_i ? ($signed({3'b000, d_sat}) - e_plus) : (e_minus - $signed({3'b000, d_sat}));
  assign e_sat   = (e_raw > $signed(10'(E_SAT)))  ? EW'(E_SAT)  :
                   (e_raw < -$signed(10'(E_SAT))) ? -EW'(E_SAT) : EW'(e_raw);

  // ---- P and D in full (D for the sequencer's windows, P for observation) ----------------------------------
  logic signed [11:0] p_raw;   // 14 c + s_adj: -2..899

  assign p_raw = $signed({2'b00, c_i, 4'b0000}) - $signed({5'b00000, c_i, 1'b0}) + 12'(s_adj);
  assign p_o   = (p_raw < 0) ? 10'(p_raw + 12'sd896) : (p_raw >= 12'sd896) ? 10'(p_raw - 12'sd896) : p_raw[9:0];
  assign d_o   = (diff < -12'sd896) ? 10'(diff + 12'sd1792) : (diff < 0) ? 10'(diff + 12'sd896) :
                 (diff >= 12'sd896) ? 10'(diff - 12'sd896) : diff[9:0];

  // ---- the reading of the previous edge -------------------------------------------------------------------
  logic primed_q;  // 0 until the first reading after reset has set the previous reading

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      c_prev_q     <= 6'd0;  // the ring's reset state: c = 0, s = 4 (not used: the first reading is not valid)
      s_adj_prev_q <= 6'sd4;
      primed_q     <= 1'b0;
    end else begin
      c_prev_q     <= c_i;
      s_adj_prev_q <= s_adj;
      primed_q     <= 1'b1;
    end
  end

  assign valid_o = primed_q && !restart_i;
  assign e_o     = valid_o ? e_sat : '0;
  assign s_o     = s;

endmodule
