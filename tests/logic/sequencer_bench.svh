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
// Expected outputs {bias_en, buf_en, bg_en, phi_out, phi_in, phi_tie, ready} at a wake
// cycle. Written around the refresh rather than the frame, so it shares no decode with
// the design. A negative wake cycle means not yet woken.
function automatic logic [6:0] table_row(input int wake_cycle);
  int n, r;
  logic bandgap, outer, inner, tie;
  n = wake_cycle;
  if (n < 0) return 7'b0;
  if (n < 236) begin
    bandgap = n <= 18;
    outer   = n <= 16;
    inner   = n <= 15;
    tie     = n >= 18;
  end else begin
    r = (n - 236) % 256;  // 0 when bg_en rises for a refresh
    bandgap = r <= 21;
    outer   = r >= 13 && r <= 19;
    inner   = r >= 13 && r <= 18;
    tie     = !(r >= 12 && r <= 20);
  end
  return {1'b1, 1'b1, bandgap, outer, inner, tie, n >= 17};
endfunction

// PHASE OVERLAP
// S3 must never overlap S1 or S2, at any instant. Bit positions in outputs: 3 phi_out,
// 2 phi_in, 1 phi_tie.
always @(outputs) begin
  if (outputs[1] === 1'b1 && (outputs[3] === 1'b1 || outputs[2] === 1'b1))
    fail("phi_tie overlaps phi_out or phi_in");
end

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
