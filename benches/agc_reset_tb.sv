`timescale 1ns/1ps

// napdb_agc reset test

module agc_reset_tb;

  localparam int TRIALS       = 64;
  localparam int RELEASED     = 40;
  localparam int OUTPUT_WIDTH = 7;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       agc_en;
  logic       hi;
  logic       lo;
  logic [3:0] code_in;
  logic [3:0] code;
  logic       settled;
  logic       over;
  logic       under;

  int seed    = 11;
  int samples = 0;
  int unknown = 0;

  napdb_agc dut (.*);

  // draw a bit as 0, 1 or x
  function automatic logic draw(input bit allow_unknown);
    int pick;
    pick = $unsigned($random(seed)) % (allow_unknown ? 3 : 2);
    return pick == 2 ? 1'bx : 1'(pick);
  endfunction

  task automatic drive_inputs(input bit allow_unknown);
    en     = draw(allow_unknown);
    agc_en = draw(allow_unknown);
    hi     = draw(allow_unknown);
    lo     = draw(allow_unknown);
    for (int i = 0; i < 4; i++) code_in[i] = draw(allow_unknown);
  endtask

  // Count each output bit on its own, because $isunknown of a concatenation
  // reports 1 in Icarus 13 even when every bit is known.
  task automatic sample(input string where);
    logic [OUTPUT_WIDTH-1:0] outputs;
    int bad;
    outputs = {under, over, settled, code};
    bad = 0;
    for (int i = 0; i < OUTPUT_WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bad++;
    samples++;
    unknown += bad;
    if (bad != 0)
      $display("FAIL %0t ns: %s: code %b settled %b over %b under %b", $realtime, where, code, settled, over, under);
  endtask

  task automatic half_clock(input logic level, input bit allow_unknown);
    #($unsigned($random(seed)) % 20 + 15);
    clk = level;
    #1;
    drive_inputs(allow_unknown);
  endtask

  initial begin
    $display("agc_reset_tb: %0d resets from unknown and random states", TRIALS);

    // start with every input unknown, the clock too
    clk     = 1'bx;
    rst_n   = 1'bx;
    en      = 1'bx;
    agc_en  = 1'bx;
    hi      = 1'bx;
    lo      = 1'bx;
    code_in = 'x;
    #10;
    rst_n = 1'b0;
    #1;
    sample("reset from all inputs unknown");

    for (int trial = 0; trial < TRIALS; trial++) begin
      // run from unknown and random inputs
      rst_n = 1'b1;
      repeat ($unsigned($random(seed)) % 24 + 4) begin
        half_clock(1'b1, 1'b1);
        half_clock(1'b0, 1'b1);
      end

      // assert the reset away from the clock edges
      #($unsigned($random(seed)) % 20 + 2);
      rst_n = 1'b0;
      #1;
      sample($sformatf("trial %0d, reset asserted", trial));
      repeat (3) begin
        half_clock(1'b1, 1'b1);
        sample($sformatf("trial %0d, reset held", trial));
        half_clock(1'b0, 1'b1);
      end

      // release with known inputs
      drive_inputs(1'b0);
      #5;
      rst_n = 1'b1;
      repeat (RELEASED) begin
        half_clock(1'b1, 1'b0);
        sample($sformatf("trial %0d, after release", trial));
        half_clock(1'b0, 1'b0);
      end
    end

    $display("checks = %0d", samples);
    $display("unknown = %0d", unknown);
    $finish;
  end

  // Stop a bench that hangs, without printing its figure.
  initial begin
    #1ms;
    $fatal(1, "agc_reset_tb: not finished after 1 ms of simulated time");
  end

endmodule
