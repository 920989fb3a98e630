// ---------------------------------------------------------------------------------------------------------------
// yl_sdm.sv   first-order sigma-delta on the fine code
// ---------------------------------------------------------------------------------------------------------------
//   v[k]    = u[k] + a[k-1]                   u with 8 fraction bits, a the 8-bit accumulator
//   fine[k] = v[k] >> 8,  a[k] = v[k] mod 256  registered; 0 and FINE_MAX when u saturates (a holds)
//
// That is fine = int(u) + the carry of a + frac(u). Over 256 cycles of a constant u the carries add up to
// frac(u) 256 within one, so the mean of fine is u within 1/256 LSB; the error is first-order shaped (pushed towards
// fref/2, where the loop filters it). u comes as the PI's two carry-save words, so the accumulator joins them in one
// more full-adder row and a single adder follows: the sum and the saturation from the PI settle side by side. With
// en_i = 0 the code is u rounded (half up: 128 in place of a) and the accumulator holds. load_i starts the
// accumulator from acc_i.
module yl_sdm #(
  parameter int unsigned FW = 7  // width of the fine code
) (
  input  logic           clk_i,   // logic clock (reference inverted)
  input  logic           rst_ni,  // asynchronous reset, active low
  input  logic           en_i,    // 1: sigma-delta on; 0: round
  input  logic           load_i,  // 1: the accumulator starts from acc_i at this edge
  input  logic [7:0]     acc_i,   // preset accumulator state
  input  logic [FW+7:0]  us_i,    // u[k] = us + uc modulo 2^(FW+8), fine LSB with 8 fraction bits (yl_pi), before
  input  logic [FW+7:0]  uc_i,    //   saturation
  input  logic           lo_i,    // u[k] saturates at 0
  input  logic           hi_i,    // u[k] saturates at FINE_MAX
  output logic [FW-1:0]  fine_o,  // fine code to the DAC, registered
  output logic [7:0]     acc_o    // accumulator state (observation)
);

  localparam logic [FW-1:0] FINE_MAX = {FW{1'b1}};

  logic [7:0]     acc_q;
  logic [FW-1:0]  fine_q;

  // ---- v = us + uc + a: one full-adder row, one adder ----
  logic [7:0]     acc_now;  // a[k-1], or the preset while loading
  logic [FW+7:0]  a_op;     // a, or 128 to round
  logic [FW+7:0]  s, cy, v;
  logic [FW+6:0]  mj;

  assign acc_now = load_i ? acc_i : acc_q;
  assign a_op    = {{FW{1'b0}}, en_i ? acc_now : 8'd128};
  assign s       = us_i ^ uc_i ^ a_op;
  assign mj      = (us_i[FW+6:0] & uc_i[FW+6:0]) | (us_i[FW+6:0] & a_op[FW+6:0]) | (uc_i[FW+6:0] & a_op[FW+6:0]);
  assign cy      = {mj, 1'b0};
  assign v       = s + cy;  // modulo 2^(FW+8): exact while u is not saturated

  // ---- registers ----
  // Unsaturated, 0 <= u <= FINE_MAX.0, so v >> 8 stays within 0 .. FINE_MAX.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q  <= '0;
      fine_q <= FW'(2 ** (FW - 1));  // mid-scale, as the integrator's reset value
    end else begin
      acc_q  <= (en_i && !lo_i && !hi_i) ? v[7:0] : acc_now;
      fine_q <= lo_i ? '0 : hi_i ? FINE_MAX : v[FW+7:8];
    end
  end

  assign fine_o = fine_q;
  assign acc_o  = acc_q;

endmodule
