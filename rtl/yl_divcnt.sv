// yl_divcnt: divider edges counted in the divider's own clock domain, read in the logic's (architecture.md,
// "Sequencer": range and band search, count slip in LOCKED).
//
//   g[k+1] = gray(bin(g[k]) + 1)      8-bit Gray counter on every rising edge of div_i (yl_divn's output)
//   cnt    = bin(sync2(g))            two flip-flops on clk, then back to binary
//
// Only one bit of g changes per divider edge, so a sample taken while it changes is the old or the new count,
// never a torn one. The divider output reaches f_max / 12, about 250 MHz at the fastest code at ff / 125 C (the
// flow constrains div_i as a clock); the count of a window is the difference of two samples modulo 256, so the
// two-cycle sampling latency cancels. A 64-cycle window at the target counts 64 (the band search), at most about 200
// on the fastest band at N = 12 (design review: 8 bits).
module yl_divcnt #(
  parameter int unsigned CW = 8  // counter width
) (
  input  logic          div_i,   // divider output (a clock of its own)
  input  logic          clk_i,   // logic clock (reference inverted)
  input  logic          rst_ni,  // asynchronous reset, active low (the dividers are held while it is low)
  output logic [CW-1:0] cnt_o    // divider edges so far, modulo 2^CW, in the clk domain
);

  logic [CW-1:0] g_q;       // Gray count, div_i domain
  logic [CW-1:0] bin_now;   // its binary value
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

  assign bin_now = gray2bin(g_q) + 1'b1;

  always_ff @(posedge div_i or negedge rst_ni) begin
    if (!rst_ni) begin
      g_q <= '0;
    end else begin
      g_q <= bin_now ^ (bin_now >> 1);
    end
  end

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
