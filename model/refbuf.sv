// ----------------------------------------------------------------------------
// refbuf.sv  reference input: ref200 edges while enabled
// ----------------------------------------------------------------------------
// Rising edges fall at k / fref + shift_ns. A stopped reference or a disabled
// buffer gives no edges and rests low.

`timescale 1ns/1ps

module model_refbuf (
  input  logic en,
  input  logic ref_run,
  input  real  shift_ns,
  output logic ref200
);

  real    period, next_rise;
  longint k;

  initial begin
    ref200 = 1'b0;
    k      = 1;
    wait (model_params.loaded);
    period = 1000.0 / model_params.fref_mhz;
    forever begin
      next_rise = k * period + shift_ns;
      if (next_rise <= $realtime) k = k + 1;
      else begin
        #(next_rise - $realtime);
        k = k + 1;
        if (en && ref_run) begin
          ref200 = 1'b1;
          #(period / 2.0);
          ref200 = 1'b0;
        end
      end
    end
  end

endmodule
