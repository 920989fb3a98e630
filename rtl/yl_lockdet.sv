// ---------------------------------------------------------------------------------------------------------------
// yl_lockdet.sv   lock and loss of lock from the phase error
// ---------------------------------------------------------------------------------------------------------------
module yl_lockdet #(
  parameter int unsigned EW = 8  // e width
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 en_i,
  input  logic                 clr_i,
  input  logic                 lol_clr_i,
  input  logic                 slip_i,
  input  logic [3:0]           lock_tol_i,
  input  logic [6:0]           lock_cyc_i,
  input  logic [5:0]           lol_tol_i,
  input  logic [3:0]           lol_cyc_i,
  input  logic signed [EW-1:0] e_i,
  input  logic                 valid_i,
  output logic                 lock_o,
  output logic                 lol_o
);

  localparam int unsigned GW = 7;  // good-run counter width
  localparam int unsigned BW = 4;  // bad-run counter width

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
      // good run, saturating
      if (!good || lol_fire) begin
        good_q <= '0;
      end else if (good_q < lock_cyc_i) begin
        good_q <= good_q + 1'b1;
      end

      // bad run, only while locked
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
