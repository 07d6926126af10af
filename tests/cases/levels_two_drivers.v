// Level check case: two buffers drive one pair of nets

module levels_two_drivers (a, a_n, b, b_n, vb, y, y_n, VCC, VEE);
  input a, a_n, b, b_n, vb;
  output y, y_n;
  inout VCC, VEE;
  wire x, x_n;

  cml_buf_x1 ufirst (.A(a), .A_N(a_n), .Y(x), .Y_N(x_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_buf_x1 usecond (.A(b), .A_N(b_n), .Y(x), .Y_N(x_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_buf_x1 uload (.A(x), .A_N(x_n), .Y(y), .Y_N(y_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
