// Self-checking testbench of the Canvell model, sequencer and analog blocks driven from the macro's pins.

`timescale 1ns / 1ps

module macro_tb;

  localparam realtime Period = 1000.0;       // 1 MHz CLK
  localparam int FrameCycles = 256;
  localparam int SyncEdges = 3;              // rising edges from PD release to wake cycle 0
  localparam int CheckedFrames = 4;
  localparam int HeldCycle = 275;            // 20.5 us after the first refresh sample
  localparam realtime PulseOffset = 300.0;   // PD pulse start after the rising edge
  localparam int PulseWatch = 30;            // rising edges watched after a PD pulse
  localparam real ReadyWindow = 1e-3;        // VREF within 1 mV of its held value under READY
  localparam real HeldMin = 0.590;           // held VREF at the typical corner
  localparam real HeldMax = 0.610;
  localparam int MessageLimit = 30;

  real  vdda = 1.8, vddd = 1.8, vss = 0.0;
  logic clk = 1'b0;
  logic pd;
  real  vref;
  logic ready;
  logic [7:0] outputs;

  canvell_model dut (
    .VDDA(vdda), .VSS(vss), .VDDD(vddd), .CLK(clk), .PD(pd), .VREF(vref), .READY(ready)
  );

  assign outputs = {dut.bias_en, dut.buf_en, dut.bg_en, dut.phi_fast, dut.phi_out, dut.phi_in, dut.phi_tie,
                    ready};

  always #(Period / 2) clk = ~clk;

  int    failures = 0;
  string run_case = "undisturbed run";

  task automatic fail(input string message);
    failures++;
    if (failures <= MessageLimit) $display("%0.1f ns: %s: %s", $realtime, run_case, message);
  endtask

  `include "sequencer_bench.svh"

  // HELD VREF
  // The held value is read in the first run, after its first refresh. READY samples
  // taken before then are kept as extremes and judged once it is known.
  real     held_vref = 0.0;
  bit      held_known = 1'b0;
  real     early_low = 1e9, early_high = -1e9;
  realtime early_low_at = 0, early_high_at = 0;

  task automatic check_ready_vref(input string where);
    if (!held_known) begin
      if (vref < early_low) begin
        early_low = vref;
        early_low_at = $realtime;
      end
      if (vref > early_high) begin
        early_high = vref;
        early_high_at = $realtime;
      end
    end else if (vref < held_vref - ReadyWindow || vref > held_vref + ReadyWindow)
      fail($sformatf("READY high (%s) at wake cycle %0d with VREF %.6f V, held value %.6f V",
                     where, wake_edges - SyncEdges, vref, held_vref));
  endtask

  task automatic take_held_vref();
    held_vref = vref;
    held_known = 1'b1;
    $display("held VREF %.6f V at wake cycle %0d", held_vref, HeldCycle);
    $display("VREF %.6f to %.6f V under READY before then", early_low, early_high);
    if (held_vref < HeldMin || held_vref > HeldMax)
      fail($sformatf("held VREF %.6f V outside %.3f to %.3f V", held_vref, HeldMin, HeldMax));
    if (early_high < early_low)
      fail("READY was never high before the held value was read");
    if (early_low < held_vref - ReadyWindow)
      fail($sformatf("READY high at %0.1f ns with VREF %.6f V, held value %.6f V",
                     early_low_at, early_low, held_vref));
    if (early_high > held_vref + ReadyWindow)
      fail($sformatf("READY high at %0.1f ns with VREF %.6f V, held value %.6f V",
                     early_high_at, early_high, held_vref));
  endtask

  always @(posedge ready) check_ready_vref("rising");

  // VREF moves every 10 ns in the model, so READY is polled between clock edges too
  initial begin
    #5.0;
    forever begin
      #100.0;
      if (ready === 1'b1) check_ready_vref("poll");
    end
  end

  // SAMPLE CHECK
  // Outputs are sampled at the falling edge, half a cycle after they change.
  bit         reading_held = 1'b0;
  bit         pd_seen = 1'b1;    // PD high at or since the last sample
  int         wake_cycle;
  logic [7:0] expected;
  logic [7:0] previous;

  always @(posedge pd) pd_seen = 1'b1;

  always @(negedge clk) begin
    wake_cycle = wake_edges - SyncEdges;
    expected = pd ? 8'b0 : table_row(wake_cycle);

    if ((^outputs) === 1'bx)
      fail($sformatf("unknown output %b", outputs));
    else if (window) begin
      match_new &= outputs == expected;
      match_old &= outputs == table_row(old_edges - SyncEdges);
    end else if (outputs !== expected)
      fail($sformatf("wake cycle %0d: outputs %b, expected %b", wake_cycle, outputs, expected));

    if (!pd_seen && !pd) check_transitions(previous, outputs, wake_cycle);
    check_sample_path(previous, outputs, !pd_seen && !pd);
    pd_seen = pd;
    previous = outputs;

    if (reading_held && !held_known && wake_cycle == HeldCycle) take_held_vref();
  end

  // PHASE ORDER
  // Bits: 5 bg_en, 4 phi_fast, 3 phi_out, 2 phi_in, 1 phi_tie. The outputs change together
  // at an edge in zero-delay simulation, so phi_tie switching at the same edge as a sample
  // phase counts as an overlap, which the drivers' skew would make on silicon.
  task automatic check_transitions(input logic [7:0] earlier, input logic [7:0] later, input int at);
    if (earlier[3] && !later[3] && earlier[2])
      fail($sformatf("wake cycle %0d: phi_out fell while phi_in was high a cycle before, S2 did not open first", at));
    if ((later[1] && |earlier[4:2]) || (earlier[1] && |later[4:2]))
      fail($sformatf("wake cycle %0d: phi_tie and a sample phase switched at one edge", at));
    if (earlier[5] && !later[5] && !(earlier[1] && later[1]))
      fail($sformatf("wake cycle %0d: bg_en fell before phi_tie had closed", at));
  endtask

  // STIMULUS
  int pulse_runs = 0;
  int restarts = 0;
  int ignored = 0;

  task automatic pulse_run(input int at_cycle, input realtime width);
    run_case = $sformatf("PD pulse of %0.1f ns at wake cycle %0d", width, at_cycle);
    pd_pulse(at_cycle, PulseOffset, width, PulseWatch);
    pulse_runs++;
    if (match_new) restarts++;
    else if (match_old) ignored++;
    else fail("neither ignored nor a whole wake-up");
  endtask

  realtime widths[3] = '{1.0, Period / 2, 1.5 * Period};

  initial begin
    #1;
    if (dut.analog.noise_uv != 0.0) fail("the model's sampled-noise step is not zero");
  end

  initial begin
    // wake and four frames, the held value read after the first refresh
    reading_held = 1'b1;
    wake_from_reset();
    repeat (SyncEdges + CheckedFrames * FrameCycles + 4) @(posedge clk);
    @(negedge clk);
    #1 reading_held = 1'b0;
    if (!held_known) fail("no held VREF was read");

    // PD pulses from the synchroniser through the first frame and its refresh
    foreach (widths[w])
      for (int at_cycle = -2; at_cycle < 20 + FrameCycles; at_cycle++)
        pulse_run(at_cycle, widths[w]);

    run_case = "summary";
    $display("%0d PD pulses: %0d whole wake-ups, %0d without effect", pulse_runs, restarts, ignored);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "model bench failed");
    $finish;
  end

endmodule
