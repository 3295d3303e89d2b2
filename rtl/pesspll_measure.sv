// ----------------------------------------------------------------------------
// pesspll_measure.sv  cnt count and I/Q quadrant rotation windows
// ----------------------------------------------------------------------------
// Windows of 64 clk100 cycles, split in two blocks of 32, restart on demand.
// Rotation counts quadrant steps of (sgn_i, sgn_q), positive when the VCO
// runs fast. Q lags I, so a fast VCO walks the quadrants 0 1 2 3 as numbered
// below. A two-quadrant step has no sign: it is flagged, never counted.
// cnt advances 0 to 2 a cycle with the oscillator anywhere from 5.85 to
// 7.45 GHz. A step of 3 or more, or two cycles without a step, means clk100
// missed or gained reference edges: the window is flagged as disturbed.

`timescale 1ns/1ps

module pesspll_measure (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              restart,
  input  logic [7:0]        gray,        // cnt's Gray count, asynchronous
  input  logic              sgn_i,       // synchronised
  input  logic              sgn_q,
  output logic signed [1:0] step,        // this cycle's quadrant step
  output logic              block_done,  // a 32-cycle block just ended
  output logic signed [7:0] block_rot,
  output logic              window_done, // a 64-cycle window just ended
  output logic        [7:0] window_count,
  output logic signed [7:0] window_rot,
  output logic              window_ambiguous,
  output logic              window_disturbed
);

  logic [7:0]        gray_s, count_now, count_start, count_last, count_step;
  logic              still_last, jump;
  logic [1:0]        quadrant, quadrant_last;
  logic              double_step;
  logic [5:0]        phase;
  logic signed [7:0] block_acc, window_acc;
  logic              ambiguous_acc, disturbed_acc;

  pesspll_sync #(.WIDTH(8)) u_sync (.clk(clk), .rst_n(rst_n), .d(gray), .q(gray_s));

  // Gray to binary
  always_comb
    for (int i = 0; i < 8; i++) count_now[i] = ^(gray_s >> i);

  // reference edges missed or gained
  assign count_step = count_now - count_last;
  assign jump       = count_step >= 8'd3 || (count_step == 8'd0 && still_last);

  // quadrant steps
  always_comb begin
    case ({sgn_i, sgn_q})
      2'b11:   quadrant = 2'd0;
      2'b01:   quadrant = 2'd1;
      2'b00:   quadrant = 2'd2;
      default: quadrant = 2'd3;
    endcase
    case (quadrant - quadrant_last)
      2'd1:    step = 2'sd1;
      2'd3:    step = -2'sd1;
      default: step = 2'sd0;
    endcase
    double_step = (quadrant - quadrant_last) == 2'd2;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      quadrant_last    <= '0;
      count_start      <= '0;
      count_last       <= '0;
      still_last       <= 1'b0;
      phase            <= '0;
      block_acc        <= '0;
      window_acc       <= '0;
      ambiguous_acc    <= 1'b0;
      disturbed_acc    <= 1'b0;
      block_done       <= 1'b0;
      block_rot        <= '0;
      window_done      <= 1'b0;
      window_count     <= '0;
      window_rot       <= '0;
      window_ambiguous <= 1'b0;
      window_disturbed <= 1'b0;
    end else begin
      quadrant_last <= quadrant;
      count_last    <= count_now;
      still_last    <= count_step == 8'd0;
      block_done    <= 1'b0;
      window_done   <= 1'b0;

      if (restart) begin
        phase         <= '0;
        count_start   <= count_now;
        block_acc     <= '0;
        window_acc    <= '0;
        ambiguous_acc <= 1'b0;
        disturbed_acc <= 1'b0;
      end else begin
        phase <= phase + 6'd1;

        // block of 32
        if (phase[4:0] == 5'd31) begin
          block_done <= 1'b1;
          block_rot  <= block_acc + 8'(step);
          block_acc  <= '0;
        end else begin
          block_acc  <= block_acc + 8'(step);
        end

        // window of 64
        if (phase == 6'd63) begin
          window_done      <= 1'b1;
          window_count     <= count_now - count_start;
          window_rot       <= window_acc + 8'(step);
          window_ambiguous <= ambiguous_acc | double_step;
          window_disturbed <= disturbed_acc | jump;
          count_start      <= count_now;
          window_acc       <= '0;
          ambiguous_acc    <= 1'b0;
          disturbed_acc    <= 1'b0;
        end else begin
          window_acc    <= window_acc + 8'(step);
          ambiguous_acc <= ambiguous_acc | double_step;
          disturbed_acc <= disturbed_acc | jump;
        end
      end
    end

endmodule
