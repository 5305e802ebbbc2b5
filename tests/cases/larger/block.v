// mbg_block of the larger copy (flow/ci/larger.sh copies it over block/block.v there): block/block.v
// with the 24 drives of flow/ci/cost_cells.list in chains before the output drivers (the block's
// P&R requires every library cell in it). Inverters in pairs, so every output keeps its polarity.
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
  wire x0_0, x0_1, x0_2, x0_3, x1_0, x1_1, x1_2, x1_3, x2_0, x2_1, x2_2, x2_3, x3_0, x3_1, x3_2, x3_3, xc_0, xc_1, xc_2, xc_3, xc_4, xc_5, xc_6, xc_7;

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
  // the larger copy (flow/ci/larger.sh): its 24 new cells in chains before the output drivers
  classic_inv_3 xc0_0 (.A(s_q[0]), .Y(x0_0));
  st_inv_3 xc0_1 (.A(x0_0), .Y(x0_1));
  pst_buf_3 xc0_2 (.A(x0_1), .X(x0_2));
  pst_clkbuf_2 xc0_3 (.A(x0_2), .X(x0_3));
  classic_inv_5 xc1_0 (.A(s_q[1]), .Y(x1_0));
  st_inv_5 xc1_1 (.A(x1_0), .Y(x1_1));
  pst_buf_5 xc1_2 (.A(x1_1), .X(x1_2));
  pst_clkbuf_3 xc1_3 (.A(x1_2), .X(x1_3));
  classic_inv_6 xc2_0 (.A(s_q[2]), .Y(x2_0));
  st_inv_6 xc2_1 (.A(x2_0), .Y(x2_1));
  pst_buf_6 xc2_2 (.A(x2_1), .X(x2_2));
  pst_clkbuf_5 xc2_3 (.A(x2_2), .X(x2_3));
  classic_inv_7 xc3_0 (.A(s_q[3]), .Y(x3_0));
  st_inv_7 xc3_1 (.A(x3_0), .Y(x3_1));
  pst_buf_12 xc3_2 (.A(x3_1), .X(x3_2));
  pst_clkbuf_6 xc3_3 (.A(x3_2), .X(x3_3));
  pst_inv_3 xcc_0 (.A(co_q), .Y(xc_0));
  fold_inv_3 xcc_1 (.A(xc_0), .Y(xc_1));
  pst_inv_5 xcc_2 (.A(xc_1), .Y(xc_2));
  fold_inv_5 xcc_3 (.A(xc_2), .Y(xc_3));
  pst_inv_6 xcc_4 (.A(xc_3), .Y(xc_4));
  fold_inv_6 xcc_5 (.A(xc_4), .Y(xc_5));
  pst_inv_7 xcc_6 (.A(xc_5), .Y(xc_6));
  fold_inv_7 xcc_7 (.A(xc_6), .Y(xc_7));
  pst_buf_2  ob0 (.A(x0_3), .X(y[0]));
  pst_buf_4  ob1 (.A(x1_3), .X(y[1]));
  pst_buf_8  ob2 (.A(x2_3), .X(y[2]));
  pst_buf_16 ob3 (.A(x3_3), .X(y[3]));
  sky130_fd_sc_hd__buf_2 obc (.A(xc_7), .X(co));
endmodule
