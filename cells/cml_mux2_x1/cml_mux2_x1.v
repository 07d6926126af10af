// cml_mux2_x1 functional model
// Legal inputs have each _N pin equal to the complement of its partner.

module cml_mux2_x1 (D0, D0_N, D1, D1_N, S, S_N, Y, Y_N, VB);
  input D0;
  input D0_N;
  input D1;
  input D1_N;
  input S;
  input S_N;
  input VB;
  output Y;
  output Y_N;

  assign Y = S ? D1 : D0;
  assign Y_N = !(S ? D1 : D0);
endmodule
