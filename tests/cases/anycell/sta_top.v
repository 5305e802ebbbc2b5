// OpenSTA and OpenROAD netlist of the cell that tests/anycell_test.sh takes through every view
// (flow/lib/check_sta.py, flow/lib/check_lef.py): two in a chain.
module anycell_top (a, y);
  input a;
  output y;
  wire n1;
  pst_inv_3 u1 (.A(a), .Y(n1));
  pst_inv_3 u2 (.A(n1), .Y(y));
endmodule
