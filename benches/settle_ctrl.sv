// ----------------------------------------------------------------------------
// settle_ctrl.sv  the control logic for the settling run's d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Scalar ports only: d_cosim maps them in this order, inputs then outputs.
module settle_ctrl #(
  parameter int BAND = 32,
  parameter int TAIL = 8,
  parameter int ROT  = 0    // the search's rotation at vmid on BAND, quadrants a window
) (
  input  logic ref200,
  input  logic cnt,
  input  logic settled,
  input  logic sgn_i,
  input  logic sgn_q,
  output logic clk100,
  output logic preset,
  output logic up,
  output logic dn,
  output logic en_pump,
  output logic lock,
  output logic lol
);

  logic       rst_n = 1'b1;
  logic [7:0] prdata;
  logic       pready, park, en;
  logic [5:0] band;
  logic [4:0] tail;

  // The calibration has finished, so cmp stays high; the register port
  // keeps its reset values (mode A, helper on), so pclk stands still.
  pesspll_ctrl u_ctrl (
    .ref200(ref200), .rst_n(rst_n), .pclk(1'b0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0),
    .paddr(4'h0), .pwdata(8'h00), .prdata(prdata), .pready(pready),
    .cnt(cnt), .cmp(1'b1), .settled(settled), .sgn_i(sgn_i), .sgn_q(sgn_q),
    .clk100(clk100), .band(band), .tail(tail), .preset(preset), .up(up), .dn(dn),
    .park(park), .en(en), .en_pump(en_pump), .lock(lock), .lol(lol));

  // a falling edge of reset, or the flops start unknown
  initial begin
    #0.5 rst_n = 1'b0;
    #1.5 rst_n = 1'b1;
  end

  // held codes of both modes, as a finished search leaves them
  // They are written once clk100's reset has been released and before the
  // next clk100 edge, so the sequencer leaves its bias wait with the preset
  // still on and releases with the helper's first pulse, then helps and
  // locks, as after a mode change.
  initial begin
    @(posedge u_ctrl.rst100_n);
    #1;
    u_ctrl.u_sequencer.band_a = 6'(BAND);
    u_ctrl.u_sequencer.tail_a = 5'(TAIL);
    u_ctrl.u_sequencer.band_b = 6'(BAND);
    u_ctrl.u_sequencer.tail_b = 5'(TAIL);
    u_ctrl.u_sequencer.rot_a  = 7'(ROT);
    u_ctrl.u_sequencer.rot_b  = 7'(ROT);
    u_ctrl.u_sequencer.valid        = 2'b11;
    u_ctrl.u_sequencer.wait_count   = 8'd0;
  end

endmodule
