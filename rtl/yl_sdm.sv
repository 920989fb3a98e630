// yl_sdm: first-order sigma-delta on the fine code (architecture.md, "PI filter and sigma-delta").
//
//   {carry, a[k]} = a[k-1] + frac(u[k])          8-bit accumulator on u's fraction
//   fine[k]       = sat(int(u[k]) + carry)        registered, 0 .. 2^FW - 1
//
// Over 256 cycles of a constant u the carries add up to frac(u) * 256 within one, so the mean of fine is u within
// 1/256 LSB; the error is first-order shaped (pushed towards fref/2, where the loop filters it). With en_i = 0 the
// code is u rounded (half up) and the accumulator holds. load_i starts the accumulator from acc_i.
module yl_sdm #(
  parameter int unsigned FW = 7  // width of the fine code
) (
  input  logic          clk_i,   // logic clock (reference inverted)
  input  logic          rst_ni,  // asynchronous reset, active low
  input  logic          en_i,    // 1: sigma-delta on; 0: round
  input  logic          load_i,  // 1: the accumulator starts from acc_i at this edge
  input  logic [7:0]    acc_i,   // preset accumulator state
  input  logic [FW+7:0] u_i,     // u[k], fine LSB with 8 fraction bits (yl_pi)
  output logic [FW-1:0] fine_o,  // fine code to the DAC, registered
  output logic [7:0]    acc_o    // accumulator state (observation)
);

  localparam logic [FW:0] FINE_MAX = {1'b0, {FW{1'b1}}};

  logic [7:0]    acc_q;
  logic [FW-1:0] fine_q;

  logic [7:0]    acc_now;   // a[k-1], or the preset while loading
  logic [8:0]    acc_sum;   // a[k-1] + frac(u)
  logic          carry;
  logic [FW:0]   fine_sum;  // int(u) + carry, 0 .. 2^FW
  logic [FW-1:0] fine_next;

  assign acc_now  = load_i ? acc_i : acc_q;
  assign acc_sum  = {1'b0, acc_now} + {1'b0, u_i[7:0]};
  assign carry    = en_i ? acc_sum[8] : u_i[7];
  assign fine_sum = {1'b0, u_i[FW+7:8]} + {{FW{1'b0}}, carry};
  assign fine_next = (fine_sum > FINE_MAX) ? FINE_MAX[FW-1:0] : fine_sum[FW-1:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q  <= '0;
      fine_q <= FW'(2 ** (FW - 1));  // mid-scale, as the integrator's reset value
    end else begin
      acc_q  <= en_i ? acc_sum[7:0] : acc_now;
      fine_q <= fine_next;
    end
  end

  assign fine_o = fine_q;
  assign acc_o  = acc_q;

endmodule
