// ---------------------------------------------------------------------------------------------------------------
// ports_ctrl.sv   port list of a small logic top, for tests/test_ports.py
// ---------------------------------------------------------------------------------------------------------------
module yl_ctrl (
  input  logic        clk_i,
  input  logic        rst_ni,
  // APB
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  // from the analog part
  input  logic [3:0]  q_i,
  input  logic        s_i,
  input  logic        div_i,
  // to the analog part
  output logic [1:0]  r_o
);
endmodule
