// mbg_block: a small registered 4-bit adder that instantiates every release-1
// mazebufgen cell at least once next to ordinary sky130_fd_sc_hd logic.
//   clock tree  clk -> pst_clkbuf_4 -> {pst_clkbuf_16 (input regs), pst_clkbuf_8 (sum regs)}
//   operand a   a_q[i] -> classic_inv_k -> st_inv_k   (two inverters: non-inverting)
//   operand b   b_q[i] -> pst_inv_k     -> fold_inv_k
//   adder       4 x fa_1, carry-in from tie_1 LO; tie_1 HI is the output `one`
//   outputs     s_q[i] -> pst_buf_{2,4,8,16} -> y[i]
// A structural netlist written as such (no synthesis); the clock buffers are placed
// in it and no CTS is run (see block/pnr.tcl).
module mbg_block (clk, a, b, y, co, one);
  input clk;
  input [3:0] a, b;
  output [3:0] y;
  output co, one;

  wire clk_r, clk_in, clk_out;
  wire [3:0] a_q, b_q, a_n, b_n, a_p, b_p, s, s_q;
  wire [4:0] c;
  wire co_q;

  // clock tree (our PST clock buffers)
  pst_clkbuf_4  ck_root (.A(clk),   .X(clk_r));
  pst_clkbuf_16 ck_in   (.A(clk_r), .X(clk_in));
  pst_clkbuf_8  ck_out  (.A(clk_r), .X(clk_out));

  // input registers
  sky130_fd_sc_hd__dfxtp_1 ra0 (.CLK(clk_in), .D(a[0]), .Q(a_q[0]));
  sky130_fd_sc_hd__dfxtp_1 ra1 (.CLK(clk_in), .D(a[1]), .Q(a_q[1]));
  sky130_fd_sc_hd__dfxtp_1 ra2 (.CLK(clk_in), .D(a[2]), .Q(a_q[2]));
  sky130_fd_sc_hd__dfxtp_1 ra3 (.CLK(clk_in), .D(a[3]), .Q(a_q[3]));
  sky130_fd_sc_hd__dfxtp_1 rb0 (.CLK(clk_in), .D(b[0]), .Q(b_q[0]));
  sky130_fd_sc_hd__dfxtp_1 rb1 (.CLK(clk_in), .D(b[1]), .Q(b_q[1]));
  sky130_fd_sc_hd__dfxtp_1 rb2 (.CLK(clk_in), .D(b[2]), .Q(b_q[2]));
  sky130_fd_sc_hd__dfxtp_1 rb3 (.CLK(clk_in), .D(b[3]), .Q(b_q[3]));

  // operand a: classic then ST inverters
  classic_inv_1 ia0n (.A(a_q[0]), .Y(a_n[0]));
  classic_inv_2 ia1n (.A(a_q[1]), .Y(a_n[1]));
  classic_inv_4 ia2n (.A(a_q[2]), .Y(a_n[2]));
  classic_inv_8 ia3n (.A(a_q[3]), .Y(a_n[3]));
  st_inv_1 ia0p (.A(a_n[0]), .Y(a_p[0]));
  st_inv_2 ia1p (.A(a_n[1]), .Y(a_p[1]));
  st_inv_4 ia2p (.A(a_n[2]), .Y(a_p[2]));
  st_inv_8 ia3p (.A(a_n[3]), .Y(a_p[3]));

  // operand b: PST then folded inverters
  pst_inv_1 ib0n (.A(b_q[0]), .Y(b_n[0]));
  pst_inv_2 ib1n (.A(b_q[1]), .Y(b_n[1]));
  pst_inv_4 ib2n (.A(b_q[2]), .Y(b_n[2]));
  pst_inv_8 ib3n (.A(b_q[3]), .Y(b_n[3]));
  fold_inv_1 ib0p (.A(b_n[0]), .Y(b_p[0]));
  fold_inv_2 ib1p (.A(b_n[1]), .Y(b_p[1]));
  fold_inv_4 ib2p (.A(b_n[2]), .Y(b_p[2]));
  fold_inv_8 ib3p (.A(b_n[3]), .Y(b_p[3]));

  // ripple-carry adder, carry-in tied low by our tie cell
  tie_1 tie (.HI(one), .LO(c[0]));
  sky130_fd_sc_hd__fa_1 fa0 (.A(a_p[0]), .B(b_p[0]), .CIN(c[0]), .SUM(s[0]), .COUT(c[1]));
  sky130_fd_sc_hd__fa_1 fa1 (.A(a_p[1]), .B(b_p[1]), .CIN(c[1]), .SUM(s[1]), .COUT(c[2]));
  sky130_fd_sc_hd__fa_1 fa2 (.A(a_p[2]), .B(b_p[2]), .CIN(c[2]), .SUM(s[2]), .COUT(c[3]));
  sky130_fd_sc_hd__fa_1 fa3 (.A(a_p[3]), .B(b_p[3]), .CIN(c[3]), .SUM(s[3]), .COUT(c[4]));

  // sum registers
  sky130_fd_sc_hd__dfxtp_1 rs0 (.CLK(clk_out), .D(s[0]), .Q(s_q[0]));
  sky130_fd_sc_hd__dfxtp_1 rs1 (.CLK(clk_out), .D(s[1]), .Q(s_q[1]));
  sky130_fd_sc_hd__dfxtp_1 rs2 (.CLK(clk_out), .D(s[2]), .Q(s_q[2]));
  sky130_fd_sc_hd__dfxtp_1 rs3 (.CLK(clk_out), .D(s[3]), .Q(s_q[3]));
  sky130_fd_sc_hd__dfxtp_1 rco (.CLK(clk_out), .D(c[4]), .Q(co_q));

  // output drivers: our PST buffers on the outputs, a kit buffer on the carry
  pst_buf_2  ob0 (.A(s_q[0]), .X(y[0]));
  pst_buf_4  ob1 (.A(s_q[1]), .X(y[1]));
  pst_buf_8  ob2 (.A(s_q[2]), .X(y[2]));
  pst_buf_16 ob3 (.A(s_q[3]), .X(y[3]));
  sky130_fd_sc_hd__buf_2 obc (.A(co_q), .X(co));
endmodule
