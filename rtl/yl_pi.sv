// yl_pi: the loop's proportional-integral filter, in fine-code LSB (architecture.md, "PI filter and sigma-delta").
//
//   I[k] = sat(I[k-1] + Ki e[k] + a[k])   integrator, 16 fraction bits, held in 0 .. FINE_MAX
//   u[k] = sat(I[k-1] + Kp e[k] + a[k])   control word, 8 fraction bits, 0 .. FINE_MAX
//
// a[k] is the tracking step's give-back (0 but at a tracking step, architecture.md C2): when the DAC's tracking
// current moves one step at edge k, the sequencer gives -+TRKSTEP here at the same edge, so that u and I (and the
// fine code registered from u at that edge) return the frequency that the tracking step added.
//
// that is U(z) = (Kp + Ki z^-1 / (1 - z^-1)) E(z): the integral reaches u one reference cycle after the
// proportional term. u[k] and I[k] must both settle between the TDC's strobe and the clk edge that samples it,
// so each is one product and one add from e[k], side by side, not one after the other.
// In normalised units alpha = Kp G and rho = Ki G, with G the loop gain in TDC LSB of phase drift per reference
// cycle per fine LSB; the plan is alpha about 0.16 and rho about alpha^2 / 4. Kp is in 1/256 fine LSB per TDC LSB,
// Ki in 1/65536 fine LSB per TDC LSB per cycle. A reading that is not valid adds nothing to either term.
module yl_pi #(
  parameter int unsigned EW  = 8,   // width of e (signed)
  parameter int unsigned KPW = 12,  // width of Kp
  parameter int unsigned KIW = 16,  // width of Ki
  parameter int unsigned FW  = 7    // width of the fine code
) (
  input  logic                 clk_i,    // logic clock (reference inverted)
  input  logic                 rst_ni,   // asynchronous reset, active low
  input  logic                 load_i,   // 1: I takes integ_i at this edge, u follows it
  input  logic [FW+15:0]       integ_i,  // preset of I: fine LSB with 16 fraction bits
  input  logic signed [EW-1:0] e_i,      // phase error e[k], TDC LSB
  input  logic                 valid_i,  // e_i holds a phase error
  input  logic [KPW-1:0]       kp_i,     // Kp, 1/256 fine LSB per TDC LSB
  input  logic [KIW-1:0]       ki_i,     // Ki, 1/65536 fine LSB per TDC LSB per cycle
  input  logic signed [FW+9:0] adj_i,    // a[k]: fine LSB with 8 fraction bits, signed (tracking step)
  output logic [FW+7:0]        u_o,      // u[k]: fine LSB with 8 fraction bits, 0 .. FINE_MAX
  output logic [FW+15:0]       integ_o   // I[k-1], the integrator's register and u[k]'s integral term
);

  localparam int unsigned IW  = FW + 16;              // integrator width (7.16)
  localparam int unsigned UW  = FW + 8;               // u width (7.8)
  localparam int unsigned IPW = KIW + EW + 2;         // Ki e and the integrator sum, signed
  localparam int unsigned UPW = KPW + EW + 2;         // Kp e and the u sum, signed

  // The top of the range is exactly FINE_MAX = 2^FW - 1 (fraction 0), so the mean of fine equals u up to it.
  localparam logic [IW-1:0] I_MAX = IW'((2 ** FW - 1) * 65536);
  localparam logic [UW-1:0] U_MAX = UW'((2 ** FW - 1) * 256);

  logic [IW-1:0] integ_q;  // I[k-1]

  // ---- I[k] = sat(I[k-1] + Ki e[k]) ------------------------------------------------------------------------
  logic signed [IPW-1:0] ki_e;
  logic signed [IPW-1:0] i_base;  // I[k-1] + a[k] 2^8: registers only, ready long before e[k]
  logic signed [IPW-1:0] i_sum;
  logic [IW-1:0]         i_next;  // I[k]

  assign ki_e   = $signed({{(IPW-KIW){1'b0}}, ki_i}) * $signed({{(IPW-EW){e_i[EW-1]}}, e_i});
  assign i_base = $signed({{(IPW-IW){1'b0}}, integ_q}) + $signed({{(IPW-FW-18){adj_i[FW+9]}}, adj_i, 8'h00});
  assign i_sum  = i_base + (valid_i ? ki_e : '0);
  assign i_next = (i_sum < 0) ? '0 :
                  (i_sum > $signed({{(IPW-IW){1'b0}}, I_MAX})) ? I_MAX : i_sum[IW-1:0];

  // ---- u[k] = sat(I[k-1] + Kp e[k]) ------------------------------------------------------------------------
  logic signed [UPW-1:0] kp_e;
  logic signed [UPW-1:0] u_base;  // I[k-1] + a[k] in u's units: registers only
  logic signed [UPW-1:0] u_sum;

  assign kp_e  = $signed({{(UPW-KPW){1'b0}}, kp_i}) * $signed({{(UPW-EW){e_i[EW-1]}}, e_i});
  assign u_base = $signed({{(UPW-UW){1'b0}}, integ_q[IW-1:8]}) + $signed({{(UPW-FW-10){adj_i[FW+9]}}, adj_i});
  assign u_sum  = u_base + (valid_i ? kp_e : '0);
  assign u_o   = load_i ? integ_i[IW-1:8] :
                 (u_sum < 0) ? '0 :
                 (u_sum > $signed({{(UPW-UW){1'b0}}, U_MAX})) ? U_MAX : u_sum[UW-1:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_q <= IW'((2 ** (FW - 1)) * 65536);  // mid-scale fine (64), the sequencer's starting point
    end else begin
      integ_q <= load_i ? integ_i : i_next;
    end
  end

  assign integ_o = integ_q;

endmodule
