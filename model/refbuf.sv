// ----------------------------------------------------------------------------
// refbuf.sv  reference input: ref200 edges while enabled
// ----------------------------------------------------------------------------
// Rising edges every 1 / fref, moved by shift_ns. A stopped reference or a
// disabled buffer gives no edges and rests low. After en rises, the first
// refbuf_skip edges are lost, and the edges after them come late by
// refbuf_shift_ps, decaying with refbuf_tau_ns.

`timescale 1ns/1ps

module model_refbuf (
  input  logic en,
  input  logic ref_run,
  input  real  shift_ns,
  output logic ref200
);

  real period, next_rise, shift_applied, late_ns, t_first;
  int  skipped;

  // each edge one period after the last, moved by any change of shift_ns
  initial begin
    ref200        = 1'b0;
    shift_applied = 0.0;
    next_rise     = 0.0;
    skipped       = 0;
    t_first       = -1.0;
    wait (model_params.loaded);
    forever begin
      period        = 1000.0 / model_params.fref_mhz;
      next_rise     = next_rise + period + (shift_ns - shift_applied);
      shift_applied = shift_ns;

      // the departure of a kept edge, from the first kept edge's nominal time
      late_ns = 0.0;
      if (en && ref_run && skipped >= int'(model_params.refbuf_skip) && model_params.refbuf_tau_ns > 0.0)
        late_ns = 1.0e-3 * model_params.refbuf_shift_ps
                  * $exp(-(next_rise - (t_first < 0.0 ? next_rise : t_first)) / model_params.refbuf_tau_ns);

      if (next_rise + late_ns > $realtime) begin
        #(next_rise + late_ns - $realtime);
        if (en && ref_run) begin
          if (skipped < int'(model_params.refbuf_skip)) skipped++;
          else begin
            if (t_first < 0.0) t_first = next_rise;
            ref200 = 1'b1;
            #(period / 2.0);
            ref200 = 1'b0;
          end
        end
      end
    end
  end

  // each start loses its first edges again
  always @(posedge en) begin
    skipped = 0;
    t_first = -1.0;
  end

endmodule
