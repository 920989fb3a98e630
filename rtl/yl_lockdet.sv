// ---------------------------------------------------------------------------------------------------------------
// yl_lockdet.sv   lock and loss of lock from the phase error
// ---------------------------------------------------------------------------------------------------------------
//   lock: |e| <= lock_tol for lock_cyc consecutive valid readings (lock_o rises at the edge of the lock_cyc-th)
//   lol:  armed only while locked (the sequencer's LOCKED); |e| > lol_tol for lol_cyc consecutive
//         readings, or a divider count slip (slip_i, from the sequencer's 64-cycle count) -> lol_o (sticky until
//         lol_clr_i), and lock_o falls. Unarmed, lol never rises.
// A reading that is not valid, or en_i = 0, restarts both counts. clr_i (a restart) clears lock_o, not lol_o.
// The tolerances and counts come from the LOCKCFG register (defaults 4, 32, 40, 4); a count of 0 is
// refused there.
module yl_lockdet #(
  parameter int unsigned EW = 8  // width of e (signed)
) (
  input  logic                 clk_i,       // logic clock (reference inverted)
  input  logic                 rst_ni,      // asynchronous reset, active low
  input  logic                 en_i,        // 1: the loop tracks, readings count
  input  logic                 clr_i,       // 1: clear lock_o and both counts (restart)
  input  logic                 lol_clr_i,   // 1: clear the sticky lol_o
  input  logic                 slip_i,      // 1: the divider slipped a cycle (counted over 64 reference cycles)
  input  logic [3:0]           lock_tol_i,  // TDC LSB
  input  logic [6:0]           lock_cyc_i,  // reference cycles, 1..127
  input  logic [5:0]           lol_tol_i,   // TDC LSB
  input  logic [3:0]           lol_cyc_i,   // reference cycles, 1..15
  input  logic signed [EW-1:0] e_i,         // phase error e[k], TDC LSB
  input  logic                 valid_i,     // e_i holds a phase error
  output logic                 lock_o,      // locked
  output logic                 lol_o        // loss of lock, sticky
);

  localparam int unsigned GW = 7;  // good-reading count, up to lock_cyc
  localparam int unsigned BW = 4;  // bad-reading count, up to lol_cyc

  logic [EW:0] e_abs;  // |e|, one bit wider so that |-2^(EW-1)| fits
  logic        good;   // |e| <= lock_tol
  logic        bad;    // |e| > lol_tol
  logic        count;  // this reading counts

  assign e_abs = e_i[EW-1] ? (EW+1)'(-$signed({e_i[EW-1], e_i})) : {1'b0, e_i};
  assign count = en_i && valid_i && !clr_i;
  assign good  = count && (e_abs <= (EW+1)'(lock_tol_i));
  assign bad   = count && (e_abs > (EW+1)'(lol_tol_i));

  logic [GW-1:0] good_q;
  logic [BW-1:0] bad_q;
  logic          lock_q;
  logic          lol_q;
  logic          lol_fire;

  assign lol_fire = lock_q && ((bad && (bad_q == lol_cyc_i - 1'b1)) || slip_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      good_q <= '0;
      bad_q  <= '0;
      lock_q <= 1'b0;
      lol_q  <= 1'b0;
    end else begin
      // consecutive good readings, saturating at lock_cyc
      if (!good || lol_fire) begin
        good_q <= '0;
      end else if (good_q < lock_cyc_i) begin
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
      end else if (good && (good_q == lock_cyc_i - 1'b1)) begin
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
