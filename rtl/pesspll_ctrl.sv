// ----------------------------------------------------------------------------
// pesspll_ctrl.sv  control logic top: ports of the logic
// ----------------------------------------------------------------------------
// Port list fixed; the body follows in the next revision.

module pesspll_ctrl (
  // reference, reset, register port
  input  logic       ref200,
  input  logic       rst_n,
  input  logic       pclk,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,

  // from the analog side
  input  logic       cnt,
  input  logic       cmp,
  input  logic       settled,
  input  logic       sgn_i,
  input  logic       sgn_q,

  // to the analog side
  output logic       clk100,
  output logic [5:0] band,
  output logic [4:0] tail,
  output logic       preset,
  output logic       up,
  output logic       dn,
  output logic       park,
  output logic       en,
  output logic       en_pump,
  output logic       lock,
  output logic       lol
);

  assign prdata  = 8'h00;
  assign pready  = 1'b1;
  assign clk100  = 1'b0;
  assign band    = 6'd32;
  assign tail    = 5'd8;
  assign preset  = 1'b1;
  assign up      = 1'b0;
  assign dn      = 1'b0;
  assign park    = 1'b1;
  assign en      = 1'b0;
  assign en_pump = 1'b0;
  assign lock    = 1'b0;
  assign lol     = 1'b0;

endmodule
