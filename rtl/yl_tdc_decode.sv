// ---------------------------------------------------------------------------------------------------------------
// yl_tdc_decode.sv   gated-ring TDC reading to the phase error
// ---------------------------------------------------------------------------------------------------------------
// Take the stretch off D before the sign: -D - PHOFF would jump by -2 S as the divider starts to lead.
module yl_tdc_decode #(
  parameter int unsigned EW    = 8,   // e width
  parameter int unsigned E_SAT = 64,  // |e| limit: one torn reading cannot throw the loop
  parameter int unsigned LOCK_OFS = 4 // locked interval, TDC LSB
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic [6:0]           ph_i,
  input  logic [5:0]           c_i,
  input  logic                 h_i,
  input  logic                 sign_i,
  input  logic [5:0]           phoff_i,
  input  logic                 restart_i,
  output logic [3:0]           s_o,
  output logic [9:0]           p_o,
  output logic [9:0]           d_o,
  output logic signed [EW-1:0] e_o,
  output logic                 valid_o
);

  localparam int unsigned NSTATE = 14;           // ring states a turn
  localparam logic [6:0]  ODD    = 7'b0101010;   // stages 1, 3, 5 invert between latches

  // ---- state in the turn --------------------------------------------------------------------------------------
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

  // ---- turn count from h --------------------------------------------------------------------------------------
  // correction folded in: P = 14 c + s_adj
  logic              near_top;  // s in 12..14
  logic              near_bot;  // s in 1..3
  logic              h_late;    // counted early
  logic              h_early;   // not yet counted
  logic signed [5:0] s_adj;     // s +- 14, -2..17

  assign near_top = (s >= 4'd12);
  assign near_bot = (s <= 4'd3);
  assign h_late   = near_top && (h_i == c_i[0]);
  assign h_early  = near_bot && (h_i != c_i[0]);
  assign s_adj    = h_late  ? $signed({2'b00, s}) - 6'sd14 :
                    h_early ? $signed({2'b00, s}) + 6'sd14 : $signed({2'b00, s});

  // ---- previous reading ---------------------------------------------------------------------------------------
  logic [5:0]         c_prev_q;
  logic signed [5:0]  s_adj_prev_q;
  logic signed [11:0] p_prev_raw;  // 14 c[k-1] + s_adj[k-1]: -2..899
  logic [9:0]         p_prev;      // P[k-1], 0..895

  assign p_prev_raw = $signed({2'b00, c_prev_q, 4'b0000}) - $signed({5'b00000, c_prev_q, 1'b0})
                      + 12'(s_adj_prev_q);
  assign p_prev     = (p_prev_raw < 0) ? 10'(p_prev_raw + 12'sd896) :
                      (p_prev_raw >= 12'sd896) ? 10'(p_prev_raw - 12'sd896) : p_prev_raw[9:0];

  // ---- D = (P[k] - P[k-1]) mod 896 ----------------------------------------------------------------------------
  // Keep only D up to 127, diff's low 7 bits where diff / 128 is 0, -7 or 7 (896 = 7 x 128): beyond it e saturates.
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

  // ---- e = +-(D - S) - LOCK_OFS, saturated --------------------------------------------------------------------
  logic signed [9:0]    e_plus, e_minus;   // ready before D
  logic signed [9:0]    e_raw;
  logic signed [EW-1:0] e_sat;

  assign e_minus = $signed({4'b0000, phoff_i}) - $signed(10'(2 * LOCK_OFS));
  assign e_plus  = $signed({4'b0000, phoff_i});
  assign e_raw   = sign_i ? ($signed({3'b000, d_sat}) - e_plus) : (e_minus - $signed({3'b000, d_sat}));
  assign e_sat   = (e_raw > $signed(10'(E_SAT)))  ? EW'(E_SAT)  :
                   (e_raw < -$signed(10'(E_SAT))) ? -EW'(E_SAT) : EW'(e_raw);

  // ---- P and D in full ----------------------------------------------------------------------------------------
  logic signed [11:0] p_raw;   // 14 c + s_adj: -2..899

  assign p_raw = $signed({2'b00, c_i, 4'b0000}) - $signed({5'b00000, c_i, 1'b0}) + 12'(s_adj);
  assign p_o   = (p_raw < 0) ? 10'(p_raw + 12'sd896) : (p_raw >= 12'sd896) ? 10'(p_raw - 12'sd896) : p_raw[9:0];
  assign d_o   = (diff < -12'sd896) ? 10'(diff + 12'sd1792) : (diff < 0) ? 10'(diff + 12'sd896) :
                 (diff >= 12'sd896) ? 10'(diff - 12'sd896) : diff[9:0];

  // ---- previous edge ------------------------------------------------------------------------------------------
  logic primed_q;  // previous reading set

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      c_prev_q     <= 6'd0;  // reset state, c = 0, s = 4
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
