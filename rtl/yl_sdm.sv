// ---------------------------------------------------------------------------------------------------------------
// yl_sdm.sv   first-order sigma-delta on the fine code
// ---------------------------------------------------------------------------------------------------------------
module yl_sdm #(
  parameter int unsigned FW = 7  // fine code width
) (
  input  logic           clk_i,
  input  logic           rst_ni,
  input  logic           en_i,
  input  logic           load_i,
  input  logic [7:0]     acc_i,
  input  logic [FW+7:0]  us_i,
  input  logic [FW+7:0]  uc_i,
  input  logic           lo_i,
  input  logic           hi_i,
  output logic [FW-1:0]  fine_o,
  output logic [7:0]     acc_o
);

  localparam logic [FW-1:0] FINE_MAX = {FW{1'b1}};

  logic [7:0]     acc_q;
  logic [FW-1:0]  fine_q;

  // ---- v = us + uc + a: one full-adder row, one adder ---------------------------------------------------------
  logic [7:0]     acc_now;  // a[k-1] or preset
  logic [FW+7:0]  a_op;     // a, or 128 to round
  logic [FW+7:0]  s, cy, v;
  logic [FW+6:0]  mj;

  assign acc_now = load_i ? acc_i : acc_q;
  assign a_op    = {{FW{1'b0}}, en_i ? acc_now : 8'd128};
  assign s       = us_i ^ uc_i ^ a_op;
  assign mj      = (us_i[FW+6:0] & uc_i[FW+6:0]) | (us_i[FW+6:0] & a_op[FW+6:0]) | (uc_i[FW+6:0] & a_op[FW+6:0]);
  assign cy      = {mj, 1'b0};
  assign v       = s + cy;  // modulo 2^(FW+8): exact while u is not saturated

  // ---- registers ----------------------------------------------------------------------------------------------
  // Unsaturated, 0 <= u <= FINE_MAX.0, so v >> 8 stays within 0 .. FINE_MAX.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q  <= '0;
      fine_q <= FW'(2 ** (FW - 1));  // mid-scale, as yl_pi
    end else begin
      acc_q  <= (en_i && !lo_i && !hi_i) ? v[7:0] : acc_now;
      fine_q <= lo_i ? '0 : hi_i ? FINE_MAX : v[FW+7:8];
    end
  end

  assign fine_o = fine_q;
  assign acc_o  = acc_q;

endmodule
