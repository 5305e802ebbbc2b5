// OpenSTA check netlist (flow/lib/check_sta.sh): every timing cell of release 1 in one chain,
// weak to strong so that no stage drives far past its table, plus the tie cell.
module sta_top (a, y, hi, lo);
  input a;
  output y, hi, lo;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15, n16, n17, n18, n19, n20, n21, n22;
  classic_inv_1 u1 (.A(a), .Y(n1));
  pst_buf_2 u2 (.A(n1), .X(n2));
  classic_inv_2 u3 (.A(n2), .Y(n3));
  st_inv_1 u4 (.A(n3), .Y(n4));
  classic_inv_4 u5 (.A(n4), .Y(n5));
  fold_inv_1 u6 (.A(n5), .Y(n6));
  classic_inv_8 u7 (.A(n6), .Y(n7));
  st_inv_2 u8 (.A(n7), .Y(n8));
  pst_buf_4 u9 (.A(n8), .X(n9));
  fold_inv_2 u10 (.A(n9), .Y(n10));
  st_inv_4 u11 (.A(n10), .Y(n11));
  pst_inv_1 u12 (.A(n11), .Y(n12));
  fold_inv_4 u13 (.A(n12), .Y(n13));
  pst_clkbuf_4 u14 (.A(n13), .X(n14));
  pst_inv_2 u15 (.A(n14), .Y(n15));
  st_inv_8 u16 (.A(n15), .Y(n16));
  pst_buf_8 u17 (.A(n16), .X(n17));
  pst_inv_4 u18 (.A(n17), .Y(n18));
  fold_inv_8 u19 (.A(n18), .Y(n19));
  pst_clkbuf_8 u20 (.A(n19), .X(n20));
  pst_inv_8 u21 (.A(n20), .Y(n21));
  pst_clkbuf_16 u22 (.A(n21), .X(n22));
  pst_buf_16 u23 (.A(n22), .X(y));
  tie_1 ut (.HI(hi), .LO(lo));
endmodule
