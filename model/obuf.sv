// ----------------------------------------------------------------------------
// obuf.sv  output buffer's park latch
// ----------------------------------------------------------------------------
// park is retimed by a latch clocked from divq, so the outputs stop and
// start on whole pulses; parked goes with park a divq cycle later.

`timescale 1ns/1ps

module model_obuf (
  input  logic park,
  input  logic running,
  output logic parked,
  output logic active
);

  initial parked = 1'b1;

  always @(park) parked <= #0.3 park;

  assign active = running && !parked;

endmodule
