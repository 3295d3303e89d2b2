// ----------------------------------------------------------------------------
// refbuf.sv  reference input: ref200 edges while enabled
// ----------------------------------------------------------------------------
// Rising edges every 1 / fref, moved by shift_ns. A stopped reference or a
// disabled buffer gives no edges and rests low.

`timescale 1ns/1ps

module model_refbuf (
  input  logic en,
  input  logic ref_run,
  input  real  shift_ns,
  output logic ref200
);

  real period, next_rise, shift_applied;

  // each edge one period after the last, moved by any change of shift_ns
  initial begin
    ref200        = 1'b0;
    shift_applied = 0.0;
    next_rise     = 0.0;
    wait (model_params.loaded);
    forever begin
      period        = 1000.0 / model_params.fref_mhz;
      next_rise     = next_rise + period + (shift_ns - shift_applied);
      shift_applied = shift_ns;
      if (next_rise > $realtime) begin
        #(next_rise - $realtime);
        if (en && ref_run) begin
          ref200 = 1'b1;
          #(period / 2.0);
          ref200 = 1'b0;
        end
      end
    end
  end

endmodule
