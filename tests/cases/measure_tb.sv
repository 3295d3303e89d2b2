// ----------------------------------------------------------------------------
// measure_tb.sv  known answers of the scenario bench's measurements
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module measure_tb;
  import model_measure::*;

  initial begin
    $display("worse_ab = %0.3f", worse(1.5, 0.7));
    $display("worse_ba = %0.3f", worse(0.7, 1.5));
    $display("lock_us = %0.3f", elapsed_us(2500.0, 14000.0));
    $finish;
  end

endmodule
