// cml_buf_x1 functional model
// Legal inputs have A_N equal to the complement of A.

module cml_buf_x1 (A, A_N, Y, Y_N, VB);
  input A;
  input A_N;
  input VB;
  output Y;
  output Y_N;

  assign Y = A;
  assign Y_N = !A;
endmodule
