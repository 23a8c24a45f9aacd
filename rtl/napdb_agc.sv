`timescale 1ns/1ps

// napdb gain control loop

module napdb_agc (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       agc_en,
  input  logic       hi,
  input  logic       lo,
  input  logic [3:0] code_in,
  output logic [3:0] code,
  output logic       settled,
  output logic       over,
  output logic       under
);

  localparam logic [2:0] LAST_CLOCK   = 3'd7;
  localparam logic [2:0] QUIET_NEEDED = 3'd4;
  localparam logic [1:0] WAKE_UPDATES = 2'd2;
  localparam logic [3:0] CODE_MAX     = 4'd15;

  logic       en_meta;
  logic       en_on;
  logic [2:0] clock_count;
  logic       hi_seen;
  logic       lo_throughout;
  logic [2:0] quiet_count;
  logic [1:0] wake_count;

  logic running;
  logic update_end;
  logic awake;
  logic hi_update;
  logic lo_update;
  logic at_bottom;
  logic at_top;

  // synchronise the enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_on   <= 1'b0;
    end else begin
      en_meta <= en;
      en_on   <= en_meta;
    end
  end

  // decide the update that ends on this clock
  always_comb begin
    running    = agc_en && en_on;
    update_end = running && clock_count == LAST_CLOCK;
    awake      = wake_count == WAKE_UPDATES;
    hi_update  = hi_seen || hi;
    lo_update  = lo_throughout && lo && !hi_update;
    at_bottom  = code == 4'd0;
    at_top     = code == CODE_MAX;
  end

  // count the clocks and keep the detector's history
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clock_count   <= '0;
      hi_seen       <= 1'b0;
      lo_throughout <= 1'b1;
    end else if (!running || update_end) begin
      clock_count   <= '0;
      hi_seen       <= 1'b0;
      lo_throughout <= 1'b1;
    end else begin
      clock_count   <= clock_count + 3'd1;
      hi_seen       <= hi_update;
      lo_throughout <= lo_throughout && lo;
    end
  end

  // skip two updates after en rises
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                    wake_count <= '0;
    else if (!en_on)          wake_count <= '0;
    else if (update_end && !awake) wake_count <= wake_count + 2'd1;
  end

  // step or load the gain code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
    end else if (!agc_en) begin
      code <= code_in;
    end else if (update_end && awake) begin
      if (hi_update && !at_bottom)     code <= code - 4'd1;
      else if (lo_update && !at_top)   code <= code + 4'd1;
    end
  end

  // flag settled, over and under
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet_count <= '0;
      settled     <= 1'b0;
      over        <= 1'b0;
      under       <= 1'b0;
    end else if (!running) begin
      quiet_count <= '0;
      settled     <= 1'b0;
      over        <= 1'b0;
      under       <= 1'b0;
    end else if (update_end && awake) begin
      over  <= hi_update && at_bottom;
      under <= lo_update && at_top;
      if (hi_update || lo_update) begin
        quiet_count <= '0;
        settled     <= 1'b0;
      end else if (quiet_count != QUIET_NEEDED) begin
        quiet_count <= quiet_count + 3'd1;
        settled     <= quiet_count + 3'd1 == QUIET_NEEDED;
      end
    end
  end

endmodule
