// REFERENCE TIMELINES
// wake_edges counts rising edges since PD was last released. old_edges keeps counting
// through a PD pulse, for the case where the pulse has no effect.
int wake_edges = -1000;
int old_edges = -1000;

always @(posedge clk or posedge pd) begin
  if (pd) wake_edges <= 0;
  else    wake_edges <= wake_edges + 1;
end

always @(posedge clk) old_edges <= old_edges + 1;

// CYCLE TABLE
// Expected outputs {bias_en, buf_en, bg_en, phi_fast, phi_out, phi_in, phi_tie, ready} at
// a wake cycle. Written around the refresh rather than the frame, so it shares no decode
// with the design. A negative wake cycle means not yet woken.
function automatic logic [7:0] table_row(input int wake_cycle);
  int n, r;
  logic bandgap, fast, outer, inner, tie;
  n = wake_cycle;
  if (n < 0) return 8'b0;
  if (n < 236) begin
    bandgap = n <= 25;
    fast    = n <= 12;
    outer   = n <= 23;
    inner   = n <= 22;
    tie     = n >= 25;
  end else begin
    r = (n - 236) % 256;  // 0 when bg_en rises for a refresh
    bandgap = r <= 21;
    fast    = r >= 3 && r <= 8;
    outer   = r >= 3 && r <= 19;
    inner   = r >= 3 && r <= 18;
    tie     = !(r >= 2 && r <= 20);
  end
  return {1'b1, 1'b1, bandgap, fast, outer, inner, tie, n >= 16};
endfunction

// PHASE OVERLAP
// S3 must never overlap S1f, S1 or S2, at any instant. Bit positions in outputs: 4
// phi_fast, 3 phi_out, 2 phi_in, 1 phi_tie.
always @(outputs) begin
  if (outputs[1] === 1'b1 && (outputs[4] === 1'b1 || outputs[3] === 1'b1 || outputs[2] === 1'b1))
    fail("phi_tie overlaps phi_fast, phi_out or phi_in");
end

// SAMPLE PATH
// Every sample starts on the fast path and ends with TailCycles samples on the filtered
// tail, phi_fast low with phi_out and phi_in high, before S2 opens. Called at each
// sample with the one before; linked is 0 when PD or a clear came in between.
localparam int TailCycles = 10;
int tail_samples = 0;

task automatic check_sample_path(input logic [7:0] earlier, input logic [7:0] later, input bit linked);
  if (later[4] && !(later[3] && later[2]))
    fail("phi_fast high without phi_out and phi_in");
  if (linked) begin
    if (!earlier[2] && later[2] && !later[4])
      fail("a sample started with phi_fast low, not on the fast path");
    if (earlier[2] && !later[2] && tail_samples < TailCycles)
      fail($sformatf("S2 opened after %0d filtered samples, not %0d", tail_samples, TailCycles));
  end
  tail_samples = (linked && later[2] && !later[4]) ? tail_samples + 1 : 0;
endtask

// WAKE-UP FROM RESET
// PD is set in the NBA region, so that at power-up the flops see the edge after every
// process has started waiting on it.
task automatic wake_from_reset();
  pd <= 1'b1;
  repeat (2) @(posedge clk);
  #10 pd = 1'b0;
endtask

// Wake from reset and stop just after the rising edge that starts a wake cycle
task automatic wake_to_cycle(input int at_cycle);
  int guard;
  wake_from_reset();
  guard = 0;
  do begin
    @(posedge clk);
    #1 guard++;
  end while (wake_edges - SyncEdges != at_cycle && guard < 2 * FrameCycles);
  if (guard >= 2 * FrameCycles) fail($sformatf("wake cycle %0d never reached", at_cycle));
endtask

// PD PULSE
// Raises PD for width, offset after the rising edge that starts wake cycle at_cycle, and
// watches settle rising edges with both timelines armed. While window is high the sample
// check only narrows match_old (the pulse had no effect) and match_new (a whole wake-up
// from the pulse), which the caller then judges.
bit window = 1'b0;
bit match_old, match_new;

task automatic pd_pulse(input int at_cycle, input realtime offset, input realtime width, input int settle);
  wake_to_cycle(at_cycle);
  #(offset - 1.0);
  old_edges = wake_edges;
  match_old = 1'b1;
  match_new = 1'b1;
  window = 1'b1;
  pd = 1'b1;
  #(width) pd = 1'b0;
  repeat (settle) @(posedge clk);
  @(negedge clk);
  // after the sample check has taken this edge
  #1 window = 1'b0;
endtask
