// ----------------------------------------------------------------------------
// cosim_order.sv  known pattern for d_cosim's port order
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Five inputs copied to the first five outputs, then a high and a low one,
// so a reversed input or output vector shows in the copies.
module cosim_order (
  input  logic in0,
  input  logic in1,
  input  logic in2,
  input  logic in3,
  input  logic in4,
  output logic out0,
  output logic out1,
  output logic out2,
  output logic out3,
  output logic out4,
  output logic high,
  output logic low
);

  assign {out0, out1, out2, out3, out4} = {in0, in1, in2, in3, in4};
  assign high = 1'b1;
  assign low  = 1'b0;

endmodule
