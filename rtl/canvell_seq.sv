// Refresh sequencer of the Canvell sampled reference.

`timescale 1ns / 1ps

module canvell_seq (
  input  logic clk,
  input  logic pd,
  output logic bias_en,
  output logic buf_en,
  output logic bg_en,
  output logic phi_fast, // S1f, bypass of Rf
  output logic phi_out,  // S1, bandgap side through Rf
  output logic phi_in,   // S2, hold side
  output logic phi_tie,  // S3, MID to VREF
  output logic ready
);

  // SCHEDULE
  // Cycle numbers within a frame. The wake sample only happens in the first frame. Each
  // sample closes S1f for its fast part and opens it for the filtered tail through Rf.
  localparam logic [7:0] WakeTail          = 8'd13;   // phi_fast low
  localparam logic [7:0] WakeReady         = 8'd16;   // ready high, the tail runs on
  localparam logic [7:0] WakeSampleEnd     = 8'd23;   // phi_in low
  localparam logic [7:0] WakeOuterEnd      = 8'd24;   // phi_out low
  localparam logic [7:0] WakeTie           = 8'd25;
  localparam logic [7:0] WakeBandgapOff    = 8'd26;
  localparam logic [7:0] BandgapOn         = 8'd236;
  localparam logic [7:0] TieOff            = 8'd238;
  localparam logic [7:0] SampleStart       = 8'd239;
  localparam logic [7:0] RefreshTail       = 8'd245;  // phi_fast low
  localparam logic [7:0] SampleEnd         = 8'd255;  // phi_in low, then phi_out low at 0
  localparam logic [7:0] RefreshTie        = 8'd1;
  localparam logic [7:0] RefreshBandgapOff = 8'd2;

  function automatic logic bandgap_due(input logic [7:0] at, input logic past_wake);
    if (past_wake) return at < RefreshBandgapOff || at >= BandgapOn;
    return at < WakeBandgapOff || at >= BandgapOn;
  endfunction

  // Outputs at a cycle: bg_en, phi_fast, phi_out, phi_in, phi_tie, ready
  function automatic logic [5:0] schedule(input logic [7:0] at, input logic past_wake);
    logic fast, outer, inner, tie;
    if (past_wake) begin
      fast  = at >= SampleStart && at < RefreshTail;
      outer = at >= SampleStart;
      inner = at >= SampleStart && at < SampleEnd;
      tie   = at >= RefreshTie && at < TieOff;
    end else begin
      fast  = at < WakeTail || (at >= SampleStart && at < RefreshTail);
      outer = at < WakeOuterEnd || at >= SampleStart;
      inner = at < WakeSampleEnd || (at >= SampleStart && at < SampleEnd);
      tie   = at >= WakeTie && at < TieOff;
    end
    return {bandgap_due(at, past_wake), fast, outer, inner, tie, past_wake || at >= WakeReady};
  endfunction

  // STATE
  // Wake cycle 0 starts at the third rising edge after PD falls: two edges for the
  // synchroniser and one to load the output flops.
  logic [1:0] pd_sync;
  logic       released;  // PD low, synchronised
  logic       running;   // cycle is valid
  logic       steady;    // past the first frame
  logic [7:0] cycle;

  logic       running_next;
  logic       steady_next;
  logic [7:0] cycle_next;
  logic       lost;      // an enable flop is low that the state holds high

  assign released = pd_sync[1];

  // A runt on PD can clear the output flops and leave the state running. Reloaded on
  // the next edge they would raise READY with VREF still pulled down, so a lost enable
  // drops every output for one cycle and wake cycle 0 follows at the next edge. A low
  // bg_en counts only where the schedule holds it high.
  assign lost = running && (!bias_en || !buf_en || (bandgap_due(cycle, steady) && !bg_en));

  always_comb begin
    running_next = released && !lost;
    steady_next  = 1'b0;
    cycle_next   = 8'd0;
    if (released && running && !lost) begin
      cycle_next  = cycle + 8'd1;
      steady_next = steady || (cycle == 8'd255);
    end
  end

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      pd_sync <= 2'b00;
      running <= 1'b0;
      steady  <= 1'b0;
      cycle   <= 8'd0;
    end else begin
      pd_sync <= {pd_sync[0], 1'b1};
      running <= running_next;
      steady  <= steady_next;
      cycle   <= cycle_next;
    end
  end

  // OUTPUT DECODE
  // Each output is a flop loaded with the decode of the next state, so no output
  // sees the counter's transitions.
  logic bg_on, fast_on, out_on, in_on, tie_on, ready_on;

  assign {bg_on, fast_on, out_on, in_on, tie_on, ready_on} = schedule(cycle_next, steady_next);

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      bias_en  <= 1'b0;
      buf_en   <= 1'b0;
      bg_en    <= 1'b0;
      phi_fast <= 1'b0;
      phi_out  <= 1'b0;
      phi_in   <= 1'b0;
      phi_tie  <= 1'b0;
      ready    <= 1'b0;
    end else begin
      bias_en  <= running_next;
      buf_en   <= running_next;
      bg_en    <= running_next && bg_on;
      phi_fast <= running_next && fast_on;
      phi_out  <= running_next && out_on;
      phi_in   <= running_next && in_on;
      phi_tie  <= running_next && tie_on;
      ready    <= running_next && ready_on;
    end
  end

endmodule
