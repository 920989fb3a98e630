// ---------------------------------------------------------------------------------------------------------------
// yl_divcnt.sv   divider edges counted, read in the logic's clock
// ---------------------------------------------------------------------------------------------------------------
// Only the Gray count crosses to clk: a sample taken while it changes is the old or the new count.
module yl_divcnt #(
  parameter int unsigned CW = 8  // counter width
) (
  input  logic          div_i,
  input  logic          clk_i,
  input  logic          rst_ni,
  output logic [CW-1:0] cnt_o
);

  logic [CW-1:0] b_q;         // binary count, div_i domain
  logic [CW-1:0] g_q;         // Gray count, div_i domain
  logic [CW-1:0] b_next;
  logic [CW-1:0] s1_q, s2_q;  // synchroniser, clk domain

  // Gray to binary: b[i] = xor of g[CW-1 : i]
  function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
    logic [CW-1:0] b;
    b[CW-1] = g[CW-1];
    for (int i = CW - 2; i >= 0; i--) begin
      b[i] = b[i+1] ^ g[i];
    end
    return b;
  endfunction

  // ---- counters, div_i domain ---------------------------------------------------------------------------------
  assign b_next = b_q + 1'b1;

  always_ff @(posedge div_i or negedge rst_ni) begin
    if (!rst_ni) begin
      b_q <= '0;
      g_q <= '0;
    end else begin
      b_q <= b_next;
      g_q <= b_next ^ (b_next >> 1);
    end
  end

  // ---- synchroniser, clk domain -------------------------------------------------------------------------------
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      s1_q <= '0;
      s2_q <= '0;
    end else begin
      s1_q <= g_q;
      s2_q <= s1_q;
    end
  end

  assign cnt_o = gray2bin(s2_q);

endmodule
