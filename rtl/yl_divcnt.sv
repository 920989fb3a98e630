// ---------------------------------------------------------------------------------------------------------------
// yl_divcnt.sv   divider edges counted, read in the logic's clock
// ---------------------------------------------------------------------------------------------------------------
//   b[k+1] = b[k] + 1, g[k+1] = gray(b[k] + 1)   binary and Gray counters on every rising edge of div_i
//   cnt    = bin(sync2(g))                       two flip-flops on clk, then back to binary
//
// Only one bit of g changes per divider edge, so a sample taken while it changes is the old or the new count,
// never a torn one. The binary count beside it keeps the increment off a Gray-to-binary chain: the divider's clock
// reaches f_max / 12, about 250 MHz at the fastest code (ff, 125 C), and the path b -> b + 1 -> gray is one adder and
// one XOR. A window's count is the difference of two samples modulo 256, so the sampling latency cancels; a
// 64-cycle window at the target counts 64, at most about 200 on the fastest band at N = 12.
module yl_divcnt #(
  parameter int unsigned CW = 8  // counter width
) (
  input  logic          div_i,   // divider output (a clock of its own)
  input  logic          clk_i,   // logic clock (reference inverted)
  input  logic          rst_ni,  // asynchronous reset, active low (the dividers are held while it is low)
  output logic [CW-1:0] cnt_o    // divider edges so far, modulo 2^CW, in the clk domain
);

  logic [CW-1:0] b_q;         // binary count, div_i domain
  logic [CW-1:0] g_q;         // Gray count of the same edges, div_i domain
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

  // ---- counters, div_i domain ----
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

  // ---- synchroniser, clk domain ----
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
