// ----------------------------------------------------------------------------
// pesspll_regs.sv  APB register block in pclk
// ----------------------------------------------------------------------------
// Status and codes arrive from clk100 and cnt through synchronisers. Codes
// are static while read, so bitwise synchronising them is safe. A read of
// STATUS that returns lol clears it: the request crosses to clk100 as a
// toggle, with the count of lol's rises that the read saw, so a rise after
// the read's sample survives the clear.

`timescale 1ns/1ps

module pesspll_regs #(
  parameter int HOLD_PCLK = 20000   // standby that the held filter bears: 200 us at 100 MHz
) (
  input  logic       pclk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,

  // control, held in pclk
  output logic       mode,
  output logic       standby,
  output logic       helper_en,
  output logic       out_en,
  output logic       standby_long,    // the last standby lasted HOLD_PCLK cycles or more
  output logic       lol_clear_toggle,
  output logic [1:0] lol_clear_count,

  // status, from other domains
  input  logic       lock,
  input  logic       lol,
  input  logic [1:0] lol_count,   // Gray
  input  logic       cal_fail,
  input  logic       band_fail,
  input  logic       ref_lost,
  input  logic [1:0] valid,
  input  logic       mode_active,
  input  logic [3:0] state_code,
  input  logic [5:0] band_a,
  input  logic [4:0] tail_a,
  input  logic [5:0] band_b,
  input  logic [4:0] tail_b
);

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_STATE  = 4'h2;
  localparam logic [3:0] ADDR_BAND_A = 4'h3;
  localparam logic [3:0] ADDR_TAIL_A = 4'h4;
  localparam logic [3:0] ADDR_BAND_B = 4'h5;
  localparam logic [3:0] ADDR_TAIL_B = 4'h6;
  localparam int         STATUS_LOL  = 1;

  logic        prst_n;
  logic [7:0]  status_s;
  logic [1:0]  lol_count_s;
  logic [3:0]  state_s;
  logic [5:0]  band_a_s, band_b_s;
  logic [4:0]  tail_a_s, tail_b_s;
  logic        access;

  pesspll_reset_sync u_rst (.clk(pclk), .rst_n(rst_n), .rst_n_out(prst_n));

  pesspll_sync #(.WIDTH(10)) u_status (
    .clk(pclk), .rst_n(prst_n),
    .d({lol_count, mode_active, valid[1], valid[0], ref_lost, band_fail, cal_fail, lol, lock}),
    .q({lol_count_s, status_s}));

  pesspll_sync #(.WIDTH(4)) u_state (
    .clk(pclk), .rst_n(prst_n), .d(state_code), .q(state_s));

  pesspll_sync #(.WIDTH(22)) u_codes (
    .clk(pclk), .rst_n(prst_n), .d({band_a, tail_a, band_b, tail_b}),
    .q({band_a_s, tail_a_s, band_b_s, tail_b_s}));

  assign pready = 1'b1;
  assign access = psel && penable;

  // writes
  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      mode             <= 1'b0;
      standby          <= 1'b0;
      helper_en        <= 1'b1;
      out_en           <= 1'b1;
      lol_clear_toggle <= 1'b0;
      lol_clear_count  <= '0;
    end else if (access) begin
      if (pwrite && paddr == ADDR_CTRL) begin
        mode      <= pwdata[0];
        standby   <= pwdata[1];
        helper_en <= pwdata[2];
        out_en    <= pwdata[3];
      end
      if (!pwrite && paddr == ADDR_STATUS && status_s[STATUS_LOL]) begin
        lol_clear_toggle <= ~lol_clear_toggle;
        lol_clear_count  <= lol_count_s;
      end
    end

  // standby's length, from the bit's rise; held after it falls until the next
  logic [$clog2(HOLD_PCLK + 1) - 1:0] standby_count;
  logic        standby_last;

  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      standby_count <= '0;
      standby_last  <= 1'b0;
      standby_long  <= 1'b0;
    end else begin
      standby_last <= standby;
      if (standby && !standby_last) begin
        standby_count <= '0;
        standby_long  <= 1'b0;
      end else if (standby && !standby_long) begin
        standby_count <= standby_count + 1'b1;
        standby_long  <= standby_count >= HOLD_PCLK - 1;
      end
    end

  // reads
  always_comb
    case (paddr)
      ADDR_CTRL:   prdata = {4'b0, out_en, helper_en, standby, mode};
      ADDR_STATUS: prdata = status_s;
      ADDR_STATE:  prdata = {4'b0, state_s};
      ADDR_BAND_A: prdata = {2'b0, band_a_s};
      ADDR_TAIL_A: prdata = {3'b0, tail_a_s};
      ADDR_BAND_B: prdata = {2'b0, band_b_s};
      ADDR_TAIL_B: prdata = {3'b0, tail_b_s};
      default:     prdata = 8'h00;
    endcase

endmodule
