// cml_dff_x1 functional model
// Legal inputs have D_N equal to the complement of D and CK_N to that of CK.

module cml_dff_x1 (D, D_N, CK, CK_N, Q, Q_N, VB);
  input D;
  input D_N;
  input CK;
  input CK_N;
  input VB;
  output Q;
  output Q_N;
  reg Q;
  reg Q_N;

  always @(posedge CK) begin Q <= D; Q_N <= !D; end
endmodule
