// ---------------------------------------------------------------------------------------------------------------
// yl_regs_tb.sv   register map through yl_ctrl
// ---------------------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module yl_regs_tb;

  logic        clk = 1'b1;
  logic        rst_n;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [1:0]  r;
  logic [3:0]  b;
  logic [2:0]  t;
  logic [6:0]  f;
  logic [3:0]  m;
  logic        pd, ring_en, tdc_rst, div_rst, clk50, lock, lol;

  yl_ctrl dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .psel_i   (psel),
    .penable_i(penable),
    .pwrite_i (pwrite),
    .paddr_i  (paddr),
    .pwdata_i (pwdata),
    .prdata_o (prdata),
    .pready_o (pready),
    .pslverr_o(pslverr),
    .ph_i     (7'b0100101),
    .c_i      (6'd0),
    .h_i      (1'b0),
    .sign_i   (1'b1),
    .div_i    (1'b0),
    .r_o      (r),
    .b_o      (b),
    .t_o      (t),
    .f_o      (f),
    .m_o      (m),
    .pd_o     (pd),
    .ring_en_o(ring_en),
    .tdc_rst_o(tdc_rst),
    .div_rst_o(div_rst),
    .clk50_o  (clk50),
    .lock_o   (lock),
    .lol_o    (lol)
  );

  always #10 clk = ~clk;

  int n_pass = 0;
  int n_fail = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      n_pass++;
    end else begin
      n_fail++;
      $display("FAIL: %s", what);
    end
  endtask

  localparam logic [7:0] A_CTRL = 8'h00, A_DIVN = 8'h04, A_STATUS = 8'h08, A_CODES = 8'h0C, A_GAIN = 8'h10,
                         A_PHOFF = 8'h14, A_LOCKCFG = 8'h18, A_ID = 8'h1C, A_INTEG = 8'h20, A_SETTLE = 8'h24,
                         A_TRKSTEP = 8'h28, A_CALCFG = 8'h2C, A_GMEAS = 8'h30, A_OBS = 8'h34, A_INTEG_RD = 8'h38;

  // one APB transfer: setup after clk falling, access from the next rising edge; pslverr and prdata sampled just
  // before the edge that ends the access phase
  task automatic apb(input bit wr, input logic [7:0] a, input logic [31:0] d, output logic [31:0] rd,
                     output logic err);
    @(negedge clk);
    psel = 1'b1; penable = 1'b0; pwrite = wr; paddr = a; pwdata = d;
    @(posedge clk); #1;
    penable = 1'b1;
    @(negedge clk); #8;
    rd  = prdata;
    err = pslverr;
    check(pready === 1'b1, $sformatf("pready 1 (address %02h)", a));
    @(posedge clk); #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  logic [31:0] rd;
  logic        err;

  // the writable registers, read over the bus
  logic [7:0] wregs[11] = '{A_CTRL, A_DIVN, A_STATUS, A_CODES, A_GAIN, A_PHOFF, A_LOCKCFG, A_INTEG, A_SETTLE,
                             A_TRKSTEP, A_CALCFG};
  logic [31:0] snap0[11], snap1[11];
  int          n_diff;

  task automatic refused(input logic [7:0] a, input logic [31:0] d, input string what);
    for (int i = 0; i < 11; i++) begin
      apb(1'b0, wregs[i], '0, rd, err);
      snap0[i] = rd;
    end
    apb(1'b1, a, d, rd, err);
    check(err === 1'b1, $sformatf("%s: pslverr", what));
    n_diff = 0;
    for (int i = 0; i < 11; i++) begin
      apb(1'b0, wregs[i], '0, rd, err);
      snap1[i] = rd;
      if (snap1[i] !== snap0[i]) n_diff++;
    end
    check(n_diff == 0, $sformatf("%s: nothing changes (%0d registers differ)", what, n_diff));
  endtask

  task automatic accepted(input logic [7:0] a, input logic [31:0] d, input string what);
    apb(1'b1, a, d, rd, err);
    check(err === 1'b0, $sformatf("%s: no pslverr", what));
  endtask

  task automatic reads(input logic [7:0] a, input logic [31:0] want, input string what);
    apb(1'b0, a, '0, rd, err);
    check(err === 1'b0 && rd === want, $sformatf("%s: read %08h, want %08h", what, rd, want));
  endtask

  initial begin
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // ---- reset values -----------------------------------------------------------------------------------------
    reads(A_ID, 32'h594C_0100, "ID");
    reads(A_CTRL, 32'h0000_0018, "CTRL reset: sdm_en, auto_relock");
    reads(A_DIVN, 32'd20, "DIVN reset: 20");
    reads(A_STATUS, 32'h0000_0000, "STATUS reset");
    reads(A_CODES, {13'd0, 3'd4, 2'd0, 2'd0, 4'd8, 1'b0, 7'd64}, "CODES reset: t 4, range 0, band 8, fine 64");
    reads(A_PHOFF, 32'd10, "PHOFF reset: 10");
    reads(A_LOCKCFG, 32'h0428_2004, "LOCKCFG reset: 4, 32, 40, 4");
    reads(A_SETTLE, 32'd10, "SETTLE reset: 10 cycles");
    reads(A_TRKSTEP, 32'h0000_0B00, "TRKSTEP reset: 11.0");
    reads(A_CALCFG, 32'd32, "CALCFG reset: FLLK 32");
    reads(A_GMEAS, 32'd0, "GMEAS reset");
    check(pd && !ring_en && tdc_rst && div_rst && !lock && !lol && clk50 === clk, "pins after reset");

    // ---- unknown addresses ------------------------------------------------------------------------------------
    refused(8'h3C, 32'h1, "write to unknown 0x3C");
    refused(8'h02, 32'h1, "write to unaligned 0x02");
    refused(8'hFC, 32'h0, "write to unknown 0xFC");
    apb(1'b0, 8'h40, '0, rd, err);
    check(err === 1'b1 && rd === '0, "read of unknown 0x40: pslverr, 0");

    // ---- read-only registers and bits -------------------------------------------------------------------------
    refused(A_ID, 32'h0, "write to ID");
    refused(A_GMEAS, 32'h10, "write to GMEAS");
    refused(A_OBS, 32'h0, "write to OBS");
    refused(A_INTEG_RD, 32'h0, "write to INTEG_RD");
    refused(A_STATUS, 32'h1, "STATUS.locked written 1");
    refused(A_STATUS, 32'h2, "STATUS.cal_done written 1");
    refused(A_STATUS, 32'h4, "STATUS.cal_fail written 1");
    refused(A_STATUS, 32'h10, "STATUS.trk_limit written 1");
    refused(A_STATUS, 32'h100, "STATUS.state written");
    refused(A_CTRL, 32'h20, "CTRL reserved bit 5");
    refused(A_PHOFF, 32'h40, "PHOFF reserved bit 6");

    // ---- DIVN -------------------------------------------------------------------------------------------------
    refused(A_DIVN, 32'd19, "DIVN odd (19)");
    refused(A_DIVN, 32'd10, "DIVN below 12 (10)");
    refused(A_DIVN, 32'd22, "DIVN above 20 (22)");
    refused(A_DIVN, 32'd13, "DIVN odd (13)");
    refused(A_DIVN, 32'h0000_0110, "DIVN reserved bit");
    accepted(A_DIVN, 32'd12, "DIVN 12 while disabled");
    reads(A_DIVN, 32'd12, "DIVN reads 12");

    // ---- MANUAL-only registers --------------------------------------------------------------------------------
    refused(A_CODES, 32'h0004_2350, "CODES while not MANUAL");
    refused(A_GAIN, 32'h0347_0052, "GAIN while not MANUAL");
    refused(A_INTEG, 32'h0000_8000, "INTEG while not MANUAL");
    accepted(A_CTRL, 32'h0000_001C, "CTRL manual while disabled");
    accepted(A_CODES, {13'd0, 3'd5, 2'd0, 2'd3, 4'd8, 1'b0, 7'd61}, "CODES in MANUAL");
    reads(A_CODES, {13'd0, 3'd5, 2'd0, 2'd3, 4'd8, 1'b0, 7'd61}, "CODES reads the presets in MANUAL, IDLE");
    check(r == 2'd3 && b == 4'd8 && f == 7'd61 && t == 3'd5 && m == 4'd6, "MANUAL, IDLE: the presets drive the codes");
    accepted(A_GAIN, {16'd839, 4'd0, 12'd82}, "GAIN in MANUAL");
    reads(A_GAIN, {16'd839, 4'd0, 12'd82}, "GAIN reads the presets in MANUAL, IDLE");
    accepted(A_INTEG, 32'h0012_3456, "INTEG in MANUAL");
    reads(A_INTEG, 32'h0012_3456, "INTEG reads back");
    refused(A_CODES, 32'h0000_0080, "CODES reserved bit 7");
    refused(A_GAIN, 32'h0000_1000, "GAIN reserved bit 12");

    // ---- configuration registers ------------------------------------------------------------------------------
    refused(A_LOCKCFG, 32'h0410_0004, "LOCKCFG lock cycles 0");
    refused(A_LOCKCFG, 32'h0010_2004, "LOCKCFG lol cycles 0");
    accepted(A_LOCKCFG, 32'h0312_3005, "LOCKCFG 5, 48, 18, 3");
    reads(A_LOCKCFG, 32'h0312_3005, "LOCKCFG reads back");
    accepted(A_LOCKCFG, 32'h043F_2004, "LOCKCFG lol tolerance 63 (bit 21)");
    reads(A_LOCKCFG, 32'h043F_2004, "LOCKCFG lol tolerance 63 reads back");
    refused(A_CALCFG, 32'h0, "CALCFG FLLK 0");
    accepted(A_CALCFG, 32'd24, "CALCFG 24");
    accepted(A_SETTLE, 32'd20, "SETTLE 20");
    accepted(A_TRKSTEP, 32'h0000_1E80, "TRKSTEP 30.5");
    accepted(A_PHOFF, 32'd12, "PHOFF 12");
    reads(A_PHOFF, 32'd12, "PHOFF reads back");

    // ---- enabled: DIVN and the manual bit are refused ---------------------------------------------------------
    accepted(A_CTRL, 32'h0000_001D, "CTRL enable in MANUAL");
    check(!pd && ring_en, "enabled: bias and ring on");
    refused(A_DIVN, 32'd18, "DIVN written while enabled");
    refused(A_DIVN, 32'd12, "DIVN written while enabled, same value");
    refused(A_CTRL, 32'h0000_0019, "CTRL manual cleared while enabled");
    reads(A_DIVN, 32'd12, "DIVN unchanged");

    // ---- lol: write 1 to clear --------------------------------------------------------------------------------
    @(negedge clk) dut.u_core.u_lockdet.lol_q = 1'b1;
    reads(A_STATUS, 32'h0000_0008, "STATUS.lol set (forced)");
    check(lol, "lol pin set");
    accepted(A_STATUS, 32'h0, "STATUS written 0");
    reads(A_STATUS, 32'h0000_0008, "lol stays after a write of 0");
    accepted(A_STATUS, 32'h8, "STATUS.lol written 1");
    reads(A_STATUS, 32'h0000_0000, "lol cleared");
    check(!lol, "lol pin cleared");

    // ---- start ------------------------------------------------------------------------------------------------
    accepted(A_CTRL, 32'h0000_001F, "CTRL start");
    apb(1'b0, A_STATUS, '0, rd, err);
    check(rd[11:8] != 4'd0, $sformatf("started: state %0d (not IDLE)", rd[11:8]));
    reads(A_CTRL, 32'h0000_001D, "start reads 0");
    check(m == 4'd6, "M = 6 taken at the start");

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
