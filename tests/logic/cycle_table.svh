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
