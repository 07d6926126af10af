// cml_bias model
// The mirror has no logic; VB is an analog bias line.

module cml_bias (IREF, VB);
  input IREF;
  output VB;
endmodule
