`timescale 1ns/1ps

// napdb_rssi behavioural model

// The level follows the output envelope with a fast attack and a slow bleed,
// as the hold capacitor does. amplitude_mv is the output peak at code 0.
module agc_detector #(
  parameter real HI_MV      = 100.0,
  parameter real LO_MV      = 63.0,
  parameter real STEP_DB    = 1.28,
  parameter real ATTACK_NS  = 20.0,
  parameter real RELEASE_NS = 100.0
) (
  input  logic       clk,
  input  logic       en,
  input  logic [3:0] code,
  output logic       hi,
  output logic       lo
);

  localparam real PI = 3.14159265358979;

  real amplitude_mv = 0.0;
  real envelope_ns  = 0.0;
  real wake_hi_ns   = 0.0;
  real level_mv     = 0.0;
  real wake_start   = 0.0;

  initial begin
    hi = 1'b0;
    lo = 1'b0;
  end

  // set a sine
  task automatic sine(input real peak_mv);
    amplitude_mv = peak_mv;
    envelope_ns  = 0.0;
  endtask

  // Two tones of equal level give a full-wave envelope at their difference frequency.
  task automatic two_tone(input real peak_mv, input real period_ns);
    amplitude_mv = peak_mv;
    envelope_ns  = period_ns;
  endtask

  // compute the output envelope
  function automatic real envelope_mv();
    real shape;
    shape = envelope_ns > 0.0 ? $abs($cos(PI * $realtime / envelope_ns)) : 1.0;
    return amplitude_mv * 10.0 ** (STEP_DB * code / 20.0) * shape;
  endfunction

  // charge the hold capacitor, clamped while off
  always @(posedge en) wake_start = $realtime;

  always #1 begin
    real target;
    if (!en) begin
      level_mv = 0.0;
    end else begin
      target = envelope_mv();
      if (target > level_mv) level_mv = level_mv + (target - level_mv) * (1.0 - $exp(-1.0 / ATTACK_NS));
      else                   level_mv = level_mv + (target - level_mv) * (1.0 - $exp(-1.0 / RELEASE_NS));
    end
  end

  // Clocked comparators, forced low while off. wake_hi_ns stands for outputs that
  // sit away from the common mode for a while after en rises.
  always @(posedge clk) begin
    if (!en) begin
      hi <= #1 1'b0;
      lo <= #1 1'b0;
    end else if ($realtime - wake_start < wake_hi_ns) begin
      hi <= #1 1'b1;
      lo <= #1 1'b0;
    end else begin
      hi <= #1 level_mv > HI_MV;
      lo <= #1 level_mv < LO_MV;
    end
  end

endmodule
