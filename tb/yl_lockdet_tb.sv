// ---------------------------------------------------------------------------------------------------------------
// yl_lockdet_tb.sv   lock detector: counts, tolerances, sticky lol
// ---------------------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module yl_lockdet_tb;

  logic              clk;
  logic              rst_n;
  logic              en;
  logic              clr;
  logic              lol_clr;
  logic signed [7:0] e;
  logic              valid;
  logic              lock;
  logic              lol;
  logic              slip = 1'b0;

  int n_pass = 0;
  int n_fail = 0;

  yl_lockdet #(.EW(8)) dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .en_i     (en),
    .clr_i    (clr),
    .lol_clr_i(lol_clr),
    .slip_i   (slip),
    .lock_tol_i(4'd4),
    .lock_cyc_i(7'd32),
    .lol_tol_i(6'd16),
    .lol_cyc_i(4'd4),
    .e_i      (e),
    .valid_i  (valid),
    .lock_o   (lock),
    .lol_o    (lol)
  );

  task automatic check(input bit ok, input string what);
    if (ok) begin
      n_pass++;
    end else begin
      n_fail++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic tick;
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  // n readings of v; flags change on the last only
  task automatic feed(input int n, input int v);
    for (int k = 0; k < n; k++) begin
      e = 8'(v);
      tick;
    end
  endtask

  // restart: clr
  task automatic restart;
    clr = 1; tick; clr = 0;
  endtask

  int k;

  initial begin
    clk = 0; rst_n = 0; en = 1; clr = 0; lol_clr = 0; e = '0; valid = 1;
    #2;
    check(!lock && !lol, "reset: lock and lol low");
    rst_n = 1;

    // ---- exactly 32 good readings -----------------------------------------------------------------------------
    for (k = 1; k <= 31; k++) begin
      e = (k % 2) ? 8'sd4 : -8'sd4;
      tick;
    end
    check(!lock, "no lock after 31 good readings");
    e = 8'sd0; tick;
    check(lock, "lock after the 32nd good reading");

    // ---- a bad reading in the run restarts the count ----------------------------------------------------------
    restart;
    feed(31, 3);
    feed(1, 5);
    check(!lock, "|e| = 5 breaks the run");
    feed(31, -2);
    check(!lock, "31 good after the break: no lock");
    feed(1, -4);
    check(lock, "32 good after the break: lock");
    restart;
    feed(20, 1);
    valid = 0; feed(1, 0); valid = 1;
    feed(31, 1);
    check(!lock, "an invalid reading breaks the run");
    feed(1, 1);
    check(lock, "32 good after an invalid reading: lock");

    // ---- lol unarmed: never while not locked ------------------------------------------------------------------
    restart;
    check(!lock, "cleared");
    feed(40, 64);
    check(!lol && !lock, "40 readings of +64 while not locked: no lol");
    feed(40, -64);
    check(!lol && !lock, "40 readings of -64 while not locked: no lol");

    // ---- lol armed: exactly 4 bad readings --------------------------------------------------------------------
    feed(32, 0);
    check(lock && !lol, "locked again");
    feed(3, 17);
    check(lock && !lol, "3 bad readings: no lol");
    feed(1, 0);
    feed(3, -17);
    check(lock && !lol, "3 + 3 bad with a good between: no lol");
    feed(1, 16);
    feed(3, 16);
    check(lock && !lol, "|e| = 16 is not bad");
    feed(3, 17);
    check(lock && !lol, "3 bad after the 16s: no lol");
    feed(1, -17);
    check(lol && !lock, "4th bad reading: lol, lock falls");

    // ---- sticky, cleared by lol_clr, not by clr ---------------------------------------------------------------
    feed(40, 0);
    check(lol, "lol sticky through 40 good readings");
    check(lock, "relock after lol (32 good readings)");
    restart;
    check(lol && !lock, "clr clears lock, not lol");
    lol_clr = 1; tick; lol_clr = 0;
    check(!lol, "lol_clr clears lol");

    // ---- en = 0: nothing counts -------------------------------------------------------------------------------
    en = 0;
    feed(40, 0);
    check(!lock, "en = 0: no lock");
    en = 1;

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
