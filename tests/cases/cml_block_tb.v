// Testbench of the routed block's netlist on the cells' Verilog models
`timescale 1ps/1fs

module cml_block_tb;
  localparam PERIOD = 1000;
  localparam PAIRS = 24;

  reg ck = 0;
  reg d0 = 0;
  reg d1 = 0;
  reg [PAIRS-1:0] word0 = 24'b1011_0011_1000_1101_0110_0100;
  reg [PAIRS-1:0] word1 = 24'b0110_1001_1101_0001_1011_1010;
  wire y, y_n;
  integer pair;
  integer half;

  cml_block dut (.IREF(1'b0), .CK(ck), .CK_N(~ck), .D0(d0), .D0_N(~d0), .D1(d1), .D1_N(~d1),
                 .Y(y), .Y_N(y_n));

  always #(PERIOD / 2) ck = ~ck;

  // Present a new pair just after every rising edge
  initial begin
    for (pair = 0; pair < PAIRS; pair = pair + 1) begin
      @(posedge ck);
      #(PERIOD / 10);
      d0 = word0[pair];
      d1 = word1[pair];
    end
  end

  // Print the output in the middle of every half period
  initial begin
    #(PERIOD / 4);
    for (half = 0; half < 2 * PAIRS + 8; half = half + 1) begin
      $display("half %0d ck %b y %b y_n %b", half, ck, y, y_n);
      #(PERIOD / 2);
    end
    $finish;
  end
endmodule
