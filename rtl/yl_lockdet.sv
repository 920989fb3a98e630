// yl_lockdet: lock and loss-of-lock from the phase error (architecture.md, "Lock detector").
//
//   lock: |e| <= LOCK_TOL for LOCK_CYC consecutive valid readings (lock_o rises at the edge of the LOCK_CYC-th)
//   lol:  armed only while locked; |e| > LOL_TOL for LOL_CYC consecutive readings -> lol_o (sticky until
//         lol_clr_i), and lock_o falls. Unarmed, lol never rises.
// A reading that is not valid, or en_i = 0, restarts both counts. clr_i (a restart) clears lock_o, not lol_o.
module yl_lockdet #(
  parameter int unsigned EW       = 8,   // width of e (signed)
  parameter int unsigned LOCK_TOL = 4,   // TDC LSB
  parameter int unsigned LOCK_CYC = 32,  // reference cycles
  parameter int unsigned LOL_TOL  = 16,  // TDC LSB
  parameter int unsigned LOL_CYC  = 4    // reference cycles
) (
  input  logic                 clk_i,      // logic clock (reference inverted)
  input  logic                 rst_ni,     // asynchronous reset, active low
  input  logic                 en_i,       // 1: the loop tracks, readings count
  input  logic                 clr_i,      // 1: clear lock_o and both counts (restart)
  input  logic                 lol_clr_i,  // 1: clear the sticky lol_o
  input  logic signed [EW-1:0] e_i,        // phase error e[k], TDC LSB
  input  logic                 valid_i,    // e_i holds a phase error
  output logic                 lock_o,     // locked
  output logic                 lol_o       // loss of lock, sticky
);

  localparam int unsigned GW = $clog2(LOCK_CYC + 1);
  localparam int unsigned BW = $clog2(LOL_CYC + 1);

  logic [EW:0] e_abs;  // |e|, one bit wider so that |-2^(EW-1)| fits
  logic        good;   // |e| <= LOCK_TOL
  logic        bad;    // |e| > LOL_TOL
  logic        count;  // this reading counts

  assign e_abs = e_i[EW-1] ? (EW+1)'(-$signed({e_i[EW-1], e_i})) : {1'b0, e_i};
  assign count = en_i && valid_i && !clr_i;
  assign good  = count && (e_abs <= (EW+1)'(LOCK_TOL));
  assign bad   = count && (e_abs > (EW+1)'(LOL_TOL));

  logic [GW-1:0] good_q;
  logic [BW-1:0] bad_q;
  logic          lock_q;
  logic          lol_q;
  logic          lol_fire;

  assign lol_fire = lock_q && bad && (bad_q == BW'(LOL_CYC - 1));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      good_q <= '0;
      bad_q  <= '0;
      lock_q <= 1'b0;
      lol_q  <= 1'b0;
    end else begin
      // consecutive good readings, saturating at LOCK_CYC
      if (!good || lol_fire) begin
        good_q <= '0;
      end else if (good_q != GW'(LOCK_CYC)) begin
        good_q <= good_q + 1'b1;
      end

      // consecutive bad readings, counted only while armed (locked)
      if (!bad || !lock_q || lol_fire) begin
        bad_q <= '0;
      end else begin
        bad_q <= bad_q + 1'b1;
      end

      if (clr_i || lol_fire) begin
        lock_q <= 1'b0;
      end else if (good && (good_q == GW'(LOCK_CYC - 1))) begin
        lock_q <= 1'b1;
      end

      if (lol_fire) begin
        lol_q <= 1'b1;
      end else if (lol_clr_i) begin
        lol_q <= 1'b0;
      end
    end
  end

  assign lock_o = lock_q;
  assign lol_o  = lol_q;

endmodule
