// Self-checking testbench of the Canvell sequencer against its cycle table.

`timescale 1ns / 1ps

module seq_tb;

  localparam realtime Period = 1000.0;  // 1 MHz CLK
  localparam int FrameCycles = 256;
  localparam int SyncEdges = 3;         // rising edges from PD release to wake cycle 0
  localparam int CheckedFrames = 3;
  localparam int PulseSettle = 280;     // cycles watched after a PD pulse
  localparam int MessageLimit = 30;

  logic clk = 1'b0;
  logic pd;
  logic bias_en, buf_en, bg_en, phi_fast, phi_out, phi_in, phi_tie, ready;
  logic [7:0] outputs;

  assign outputs = {bias_en, buf_en, bg_en, phi_fast, phi_out, phi_in, phi_tie, ready};

  canvell_seq dut (.*);

  always #(Period / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MessageLimit) $display("%0.1f ns: %s", $realtime, message);
  endtask

  `include "sequencer_bench.svh"

  // output clear under way; the PD pulse's window and timelines are in the shared bench
  bit clearing = 1'b0;
  int pulse_runs = 0;
  int restarts = 0;

  // SAMPLE CHECK
  // Outputs are sampled at the falling edge, half a cycle after they change.
  logic [7:0] expected;
  logic [7:0] previous, before_previous;
  bit pd_seen = 1'b1;
  int history = 0;

  always @(posedge pd or posedge clearing) begin
    pd_seen = 1'b1;
  end

  always @(negedge clk) begin
    expected = pd ? 8'b0 : table_row(wake_edges - SyncEdges);

    if ((^outputs) === 1'bx)
      fail($sformatf("unknown output %b", outputs));
    else if (window) begin
      match_new &= outputs == expected;
      match_old &= outputs == table_row(old_edges - SyncEdges);
    end else if (outputs !== expected)
      fail($sformatf("wake cycle %0d: outputs %b, expected %b", wake_edges - SyncEdges,
                     outputs, expected));

    // invariants hold between two samples with no PD in between
    if (pd_seen || pd) history = 0;
    else history++;
    pd_seen = 1'b0;
    if (history >= 1) check_transitions();
    check_sample_path(previous, outputs, history >= 1);
    before_previous = previous;
    previous = outputs;
  end

  // INVARIANTS
  // Bit positions in outputs: 5 bg_en, 4 phi_fast, 3 phi_out, 2 phi_in, 1 phi_tie.
  task automatic check_transitions();
    if (previous[5] && !outputs[5]) begin
      if (!outputs[3] && !outputs[1])
        fail("bg_en fell while phi_out and phi_tie were low, MID floats");
      else if (!(previous[1] && outputs[1]))
        fail("bg_en fell less than one cycle after phi_tie rose");
    end
    if (previous[2] && !outputs[2] && !outputs[3])
      fail("phi_in and phi_out fell together, S2 did not open first");
    if (previous[3] && !outputs[3] && history >= 2 && !(before_previous[2] && !previous[2]))
      fail("phi_out fell other than one cycle after phi_in");
    if (outputs[2] && !outputs[3])
      fail("phi_in high with phi_out low");
    if ((outputs[4] || outputs[3] || outputs[2]) && !outputs[5])
      fail("a phase switch closed on a bandgap that is off");
  endtask

  // STIMULUS
  task automatic pulse_run(input int at_cycle, input realtime offset, input realtime width);
    pd_pulse(at_cycle, offset, width, PulseSettle);
    pulse_runs++;
    if (match_new) restarts++;
    if (!match_old && !match_new)
      fail($sformatf("PD pulse of %0.1f ns at wake cycle %0d, %0.1f ns after the edge: neither ignored nor a whole wake-up",
                     width, at_cycle, offset));
  endtask

  // OUTPUT FLOPS CLEARED ALONE
  // A runt on PD that clears the output flops and not the state. A released flop keeps
  // the forced 0 until it is next loaded. The sequencer must drop every output at the
  // first edge after the clear begins and reach wake cycle 0 at the second.
  int clear_runs = 0;

  task automatic clear_run(input int at_cycle, input realtime offset, input realtime width);
    wake_to_cycle(at_cycle);
    #(offset - 1.0);
    match_new = 1'b1;
    window = 1'b1;
    clearing = 1'b1;
    wake_edges = SyncEdges - 2;
    force dut.bias_en  = 1'b0;
    force dut.buf_en   = 1'b0;
    force dut.bg_en    = 1'b0;
    force dut.phi_fast = 1'b0;
    force dut.phi_out  = 1'b0;
    force dut.phi_in   = 1'b0;
    force dut.phi_tie  = 1'b0;
    force dut.ready    = 1'b0;
    #(width);
    release dut.bias_en;
    release dut.buf_en;
    release dut.bg_en;
    release dut.phi_fast;
    release dut.phi_out;
    release dut.phi_in;
    release dut.phi_tie;
    release dut.ready;
    clearing = 1'b0;
    repeat (PulseSettle) @(posedge clk);
    @(negedge clk);
    #1 window = 1'b0;
    clear_runs++;
    if (!match_new)
      fail($sformatf("output flops cleared for %0.1f ns at wake cycle %0d, %0.1f ns after the edge: not a whole wake-up",
                     width, at_cycle, offset));
  endtask

  realtime widths[3] = '{1.0, Period / 2, 1.5 * Period};
  realtime offsets[2] = '{100.0, 700.0};
  // 350 ns from 800 ns holds the clear across the next rising edge
  realtime clear_widths[2] = '{1.0, 350.0};
  realtime clear_offsets[2] = '{100.0, 800.0};

  initial begin
    // wake and three frames after a release just after an edge
    wake_from_reset();
    repeat (SyncEdges + CheckedFrames * FrameCycles + 4) @(posedge clk);
    @(negedge clk);

    // PD pulses from the synchroniser through a whole frame and its refresh
    foreach (widths[w])
      foreach (offsets[o])
        for (int at_cycle = -2; at_cycle < 20 + FrameCycles; at_cycle++)
          pulse_run(at_cycle, offsets[o], widths[w]);

    // output flops cleared through a whole frame and its refresh
    foreach (clear_widths[w])
      foreach (clear_offsets[o])
        for (int at_cycle = 0; at_cycle < 20 + FrameCycles; at_cycle++)
          clear_run(at_cycle, clear_offsets[o], clear_widths[w]);

    $display("%0d PD pulses, %0d ended in a whole wake-up", pulse_runs, restarts);
    $display("%0d clears of the output flops alone", clear_runs);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
