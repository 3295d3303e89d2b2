// ----------------------------------------------------------------------------
// pesspll_gray.sv  Gray counter of cnt edges
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pesspll_gray (
  input  logic       cnt,
  input  logic       rst_n,
  output logic [7:0] gray
);

  logic [7:0] count;

  always_ff @(posedge cnt or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count + 8'd1;
      gray  <= (count + 8'd1) ^ ((count + 8'd1) >> 1);
    end

endmodule
