// Level check case: a block that holds a module outside the library

module levels_unknown_cell (a, a_n, vb, y, y_n, VCC, VEE);
  input a, a_n, vb;
  output y, y_n;
  inout VCC, VEE;
  wire x, x_n;

  cml_buf_x1 ubuf (.A(a), .A_N(a_n), .Y(x), .Y_N(x_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_inv_x1 uinv (.A(x), .A_N(x_n), .Y(y), .Y_N(y_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
