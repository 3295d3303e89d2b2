// ----------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of pesspll_ctrl around reset
// ----------------------------------------------------------------------------
// Every output is checked for X or Z in four phases: reset with clocks
// stopped, released with clocks stopped, reset with clocks running, and
// released with clocks running. An output counts once however often it fails.

`timescale 1ns/1ps

module reset_tb;

  logic       ref200 = 1'b0, rst_n, pclk = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic       cnt = 1'b0, cmp = 1'b0, settled = 1'b0, sgn_i = 1'b0, sgn_q = 1'b0;
  logic [7:0] prdata;
  logic       pready, clk100, preset, up, dn, park, en, en_pump, lock, lol;
  logic [5:0] band;
  logic [4:0] tail;
  bit         clocks = 0;
  int         seed = 11;

  localparam int OUTPUTS = 13;
  bit    unknown [OUTPUTS];
  string names [OUTPUTS] = '{"prdata", "pready", "clk100", "band", "tail", "preset", "up",
                             "dn", "park", "en", "en_pump", "lock", "lol"};

  pesspll_ctrl dut (.*);

  // clocks only while enabled; inputs change with seeded noise
  always #2.5  if (clocks) ref200 = ~ref200;
  always #10.0 if (clocks) pclk = ~pclk;
  always #5.16 if (clocks) cnt = ~cnt;
  always #3.3  if (clocks) begin
    cmp     = $urandom(seed) % 2;
    settled = $urandom % 2;
    sgn_i   = $urandom % 2;
    sgn_q   = $urandom % 2;
    paddr   = $urandom % 8;
    seed    = seed + 1;
  end

  task automatic sample(input string phase);
    bit now [OUTPUTS];
    now = '{$isunknown(prdata), $isunknown(pready), $isunknown(clk100), $isunknown(band),
            $isunknown(tail), $isunknown(preset), $isunknown(up), $isunknown(dn),
            $isunknown(park), $isunknown(en), $isunknown(en_pump), $isunknown(lock),
            $isunknown(lol)};
    for (int i = 0; i < OUTPUTS; i++)
      if (now[i] && !unknown[i]) begin
        unknown[i] = 1;
        $display("reset test: %s unknown %s", names[i], phase);
      end
  endtask

  task automatic watch(input string phase, input real duration_ns);
    repeat (int'(duration_ns / 1.7)) begin
      #1.7;
      sample(phase);
    end
  endtask

  initial begin
    int count;
    rst_n = 1'b0;
    #1.0;
    watch("in reset, clocks stopped", 50.0);
    rst_n = 1'b1;
    watch("after reset, clocks stopped", 50.0);
    rst_n = 1'b0;
    #1.0;
    clocks = 1;
    watch("in reset, clocks running", 200.0);
    rst_n = 1'b1;
    watch("after reset, clocks running", 3000.0);
    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
