// ---------------------------------------------------------------------------------------------------------------
// yl_pi.sv   proportional-integral loop filter, shift-and-add gains
// ---------------------------------------------------------------------------------------------------------------
module yl_pi #(
  parameter int unsigned EW  = 8,   // e width
  parameter int unsigned KPW = 12,  // Kp width
  parameter int unsigned KIW = 16,  // Ki width
  parameter int unsigned FW  = 7    // fine code width
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 load_i,
  input  logic [FW+15:0]       integ_i,
  input  logic signed [EW-1:0] e_i,
  input  logic                 valid_i,
  input  logic [KPW-1:0]       kp_i,
  input  logic [KIW-1:0]       ki_i,
  input  logic signed [FW+9:0] adj_i,
  output logic [FW+7:0]        u_o,
  output logic [FW+7:0]        us_o,
  output logic [FW+7:0]        uc_o,
  output logic                 lo_o,
  output logic                 hi_o,
  output logic [FW+15:0]       integ_o
);

  localparam int unsigned IW  = FW + 16;              // integrator width (7.16)
  localparam int unsigned UW  = FW + 8;               // u width (7.8)
  localparam int unsigned IPW = KIW + EW + 3;         // integrator sum, signed
  localparam int unsigned UPW = KPW + EW + 3;         // u's sum, signed
  localparam int unsigned SW  = 5;                    // shift amounts, 0 .. 17
  localparam int unsigned XW  = KIW + 1;              // gain, room for 2^(a+1)

  // The top of the range is exactly FINE_MAX = 2^FW - 1 (fraction 0), so the mean of fine equals u up to it.
  localparam logic [IW-1:0] I_MAX = IW'((2 ** FW - 1) * 65536);
  localparam logic [UW-1:0] U_MAX = UW'((2 ** FW - 1) * 256);

  // ---- gains rounded to sums of powers of two -----------------------------------------------------------------
  typedef struct packed {
    logic          on;   // the term is there
    logic          neg;  // 1: subtracted
    logic [SW-1:0] sh;   // 2^sh
  } term_t;

  typedef struct packed {
    logic [XW-1:0] x;    // the gain
    logic          zero;
    logic [SW-1:0] a;    // its highest bit
    logic [XW-1:0] ra;   // x - 2^a, 0 .. 2^a - 1
    logic [XW-1:0] sb;   // 2^(a+1) - x, 1 .. 2^a
    logic [SW-1:0] qa;   // ra, sb rounded to 2^n
    logic [SW-1:0] qb;
  } split_t;

  typedef struct packed {
    logic [XW-1:0] x;
    term_t         t1, t2;
  } two_t;

  // highest set bit
  function automatic logic [SW-1:0] msb(input logic [XW-1:0] x);
    logic [SW-1:0] m;
    m = '0;
    for (int i = 0; i < XW; i++) begin
      if (x[i]) m = SW'(i);
    end
    return m;
  endfunction

  // nearest power of two, tie down
  function automatic logic [SW-1:0] pow2_near(input logic [XW-1:0] r);
    logic [SW-1:0]  p;
    logic [XW+1:0]  lo, hi;
    p  = msb(r);
    lo = (XW + 2)'(r) - ((XW + 2)'(1) << p);
    hi = ((XW + 2)'(1) << (p + 1'b1)) - (XW + 2)'(r);
    return (hi < lo) ? p + 1'b1 : p;
  endfunction

  // step 1: top bit, remainders
  function automatic split_t split(input logic [XW-1:0] x);
    split_t         v;
    logic [XW+1:0]  top;
    v      = '0;
    v.x    = x;
    v.zero = (x == '0);
    v.a    = msb(x);
    top    = (XW + 2)'(1) << (v.a + 1'b1);
    v.ra   = x & ~(XW'(1) << v.a);
    v.sb   = XW'(top - (XW + 2)'(x));
    return v;
  endfunction

  // step 2: remainders rounded
  function automatic split_t near(input split_t v);
    split_t n;
    n    = v;
    n.qa = pow2_near(v.ra);
    n.qb = pow2_near(v.sb);
    return n;
  endfunction

  // step 3: nearer two-term sum
  function automatic two_t choose(input split_t n);
    two_t           g;
    logic [XW+1:0]  pa, pb, ea, eb;
    pa = (XW + 2)'(1) << n.qa;
    pb = (XW + 2)'(1) << n.qb;
    ea = (pa > (XW + 2)'(n.ra)) ? pa - (XW + 2)'(n.ra) : (XW + 2)'(n.ra) - pa;
    eb = (pb > (XW + 2)'(n.sb)) ? pb - (XW + 2)'(n.sb) : (XW + 2)'(n.sb) - pb;
    g   = '0;
    g.x = n.x;
    if (n.zero) begin
      g.t1 = '0;
      g.t2 = '0;
    end else if (n.ra == '0 || ea <= eb) begin
      g.t1.on  = 1'b1;
      g.t1.sh  = n.a;
      g.t2.on  = (n.ra != '0);
      g.t2.sh  = n.qa;
    end else begin
      g.t1.on  = 1'b1;
      g.t1.sh  = n.a + 1'b1;
      g.t2.on  = 1'b1;
      g.t2.neg = 1'b1;
      g.t2.sh  = n.qb;
    end
    return g;
  endfunction

  // steps 4 and 5 (Kp): third term
  function automatic logic signed [XW+2:0] residue(input two_t g);
    logic signed [XW+2:0] v;
    v = (g.t1.on ? ((XW + 3)'(1) <<< g.t1.sh) : '0) +
        (g.t2.on ? (g.t2.neg ? -((XW + 3)'(1) <<< g.t2.sh) : ((XW + 3)'(1) <<< g.t2.sh)) : '0);
    return $signed({2'b00, g.x}) - v;
  endfunction

  function automatic term_t third(input logic signed [XW+2:0] r);
    logic [XW-1:0] mag;
    term_t         t;
    mag   = XW'((r < 0) ? -r : r);
    t     = '0;
    t.on  = (r != 0);
    t.neg = (r < 0);
    t.sh  = (r != 0) ? pow2_near(mag) : '0;
    return t;
  endfunction

  split_t               kp_s1_q, kp_s2_q, ki_s1_q, ki_s2_q;
  two_t                 kp_two_q;
  /* verilator lint_off UNUSEDSIGNAL */
  two_t                 ki_two_q;  // x, for Kp's third term
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [XW+2:0] kp_res_q;
  term_t                kp_t1_d, kp_t2_d, ki_t1_d, ki_t2_d;           // step 4: wait for the third
  term_t                kp_t1_q, kp_t2_q, kp_t3_q, ki_t1_q, ki_t2_q;  // step 5: in force

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      kp_s1_q  <= '0;
      kp_s2_q  <= '0;
      kp_two_q <= '0;
      kp_res_q <= '0;
      ki_s1_q  <= '0;
      ki_s2_q  <= '0;
      ki_two_q <= '0;
      kp_t1_d  <= '0;
      kp_t2_d  <= '0;
      ki_t1_d  <= '0;
      ki_t2_d  <= '0;
      kp_t1_q  <= '0;
      kp_t2_q  <= '0;
      kp_t3_q  <= '0;
      ki_t1_q  <= '0;
      ki_t2_q  <= '0;
    end else begin
      kp_s1_q  <= split(XW'(kp_i));
      kp_s2_q  <= near(kp_s1_q);
      kp_two_q <= choose(kp_s2_q);
      kp_res_q <= residue(kp_two_q);
      kp_t1_d  <= kp_two_q.t1;
      kp_t2_d  <= kp_two_q.t2;
      kp_t1_q  <= kp_t1_d;
      kp_t2_q  <= kp_t2_d;
      kp_t3_q  <= third(kp_res_q);
      ki_s1_q  <= split(XW'(ki_i));
      ki_s2_q  <= near(ki_s1_q);
      ki_two_q <= choose(ki_s2_q);
      ki_t1_d  <= ki_two_q.t1;
      ki_t2_d  <= ki_two_q.t2;
      ki_t1_q  <= ki_t1_d;
      ki_t2_q  <= ki_t2_d;
    end
  end

  // ---- carry-save sums ----------------------------------------------------------------------------------------
  // A subtracted term enters as its complement and its +1 as a carry-in, in the free low bit of a carry word.
  // A reading that is not valid enters as e = 0 (its subtracted terms then sum to 0 with their carry-ins).
  function automatic logic signed [IPW-1:0] shifted_i(input term_t t, input logic signed [EW-1:0] e);
    logic signed [IPW-1:0] v;
    v = t.on ? (IPW'(e) <<< t.sh) : '0;
    return (t.on && t.neg) ? ~v : v;
  endfunction

  function automatic logic signed [UPW-1:0] shifted_u(input term_t t, input logic signed [EW-1:0] e);
    logic signed [UPW-1:0] v;
    v = t.on ? (UPW'(e) <<< t.sh) : '0;
    return (t.on && t.neg) ? ~v : v;
  endfunction

  // full-adder row, cin in cy[0]
  task automatic csa_i(input logic signed [IPW-1:0] a, b, c, input logic cin,
                       output logic signed [IPW-1:0] s, cy);
    logic [IPW-2:0] mj;
    s  = a ^ b ^ c;
    mj = (a[IPW-2:0] & b[IPW-2:0]) | (a[IPW-2:0] & c[IPW-2:0]) | (b[IPW-2:0] & c[IPW-2:0]);
    cy = {mj, cin};
  endtask

  task automatic csa_u(input logic signed [UPW-1:0] a, b, c, input logic cin,
                       output logic signed [UPW-1:0] s, cy);
    logic [UPW-2:0] mj;
    s  = a ^ b ^ c;
    mj = (a[UPW-2:0] & b[UPW-2:0]) | (a[UPW-2:0] & c[UPW-2:0]) | (b[UPW-2:0] & c[UPW-2:0]);
    cy = {mj, cin};
  endtask

  logic [IW-1:0]         integ_q;  // I[k-1]
  logic signed [EW-1:0]  e;        // e[k], 0 when not valid

  assign e = valid_i ? e_i : '0;

  // ---- I[k] = sat(I[k-1] + Ki' e[k] + a[k]) -------------------------------------------------------------------
  logic signed [IPW-1:0] i_reg, i_adj, i_ta, i_tb;  // the four operands
  logic signed [IPW-1:0] i_s1, i_c1, i_s2, i_c2;
  logic signed [IPW-1:0] i_sum;
  logic [IW-1:0]         i_next;  // I[k]

  assign i_reg = $signed({{(IPW-IW){1'b0}}, integ_q});
  assign i_adj = $signed({{(IPW-FW-18){adj_i[FW+9]}}, adj_i, 8'h00});
  assign i_ta  = shifted_i(ki_t1_q, e);
  assign i_tb  = shifted_i(ki_t2_q, e);

  always_comb begin
    csa_i(i_reg, i_ta, i_tb, ki_t2_q.on && ki_t2_q.neg, i_s1, i_c1);
    csa_i(i_s1, i_c1, i_adj, 1'b0, i_s2, i_c2);
  end

  assign i_sum  = i_s2 + i_c2;
  assign i_next = (i_sum < 0) ? '0 :
                  (i_sum > $signed({{(IPW-IW){1'b0}}, I_MAX})) ? I_MAX : i_sum[IW-1:0];

  // ---- u[k] = sat(I[k-1] + Kp' e[k] + a[k]) -------------------------------------------------------------------
  logic signed [UPW-1:0] u_reg, u_adj, u_ta, u_tb, u_tc;  // the five operands; |Kp' e| <= 2^KPW 2^(EW-1)
  logic signed [UPW-1:0] u_s1, u_c1, u_s2, u_c2, u_s3, u_c3;
  logic signed [UPW-1:0] u_sum;

  assign u_reg = $signed({{(UPW-UW){1'b0}}, integ_q[IW-1:8]});
  assign u_adj = $signed({{(UPW-FW-10){adj_i[FW+9]}}, adj_i});
  assign u_ta  = shifted_u(kp_t1_q, e);
  assign u_tb  = shifted_u(kp_t2_q, e);
  assign u_tc  = shifted_u(kp_t3_q, e);

  always_comb begin
    csa_u(u_ta, u_tb, u_tc, kp_t2_q.on && kp_t2_q.neg, u_s1, u_c1);
    csa_u(u_s1, u_c1, u_reg, kp_t3_q.on && kp_t3_q.neg, u_s2, u_c2);
    csa_u(u_s2, u_c2, u_adj, 1'b0, u_s3, u_c3);
  end

  assign u_sum = u_s3 + u_c3;
  assign lo_o  = !load_i && (u_sum < 0);
  assign hi_o  = !load_i && (u_sum > $signed({{(UPW-UW){1'b0}}, U_MAX}));
  assign u_o   = load_i ? integ_i[IW-1:8] : lo_o ? '0 : hi_o ? U_MAX : u_sum[UW-1:0];
  assign us_o  = load_i ? integ_i[IW-1:8] : u_s3[UW-1:0];
  assign uc_o  = load_i ? '0 : u_c3[UW-1:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_q <= IW'((2 ** (FW - 1)) * 65536);  // mid-scale, fine 64
    end else begin
      integ_q <= load_i ? integ_i : i_next;
    end
  end

  assign integ_o = integ_q;

endmodule
