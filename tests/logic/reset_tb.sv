// Reset test of the Canvell sequencer: no output may be unknown.

`timescale 1ns / 1ps

module reset_tb;

  localparam realtime Period = 1000.0;  // 1 MHz CLK
  localparam int FrameCycles = 256;

  logic clk = 1'b0;
  logic pd;
  logic bias_en, buf_en, bg_en, phi_fast, phi_out, phi_in, phi_tie, ready;
  logic [7:0] outputs;
  int failures = 0;
  bit armed = 1'b0;

  assign outputs = {bias_en, buf_en, bg_en, phi_fast, phi_out, phi_in, phi_tie, ready};

  canvell_seq dut (.*);

  always #(Period / 2) clk = ~clk;

  // PD HIGH FROM POWER-UP
  // PD goes from unknown to high in the NBA region, so the flops see the edge after
  // every process has started waiting on it.
  initial pd <= 1'b1;

  // UNKNOWN CHECK
  // Icarus 13 reports some known concatenations as unknown in $isunknown, so an
  // XOR reduction is used instead.
  task automatic check(input string where);
    if ((^outputs) === 1'bx) begin
      failures++;
      if (failures <= 20)
        $display("%0.1f ns: unknown output %b (%s)", $realtime, outputs, where);
    end
  endtask

  always @(outputs) if (armed) check("change");
  always #(Period / 10) if (armed) check("poll");

  // PD HIGH MUST CLEAR
  task automatic expect_cleared(input string where);
    if (outputs !== 8'b0) begin
      failures++;
      if (failures <= 20)
        $display("%0.1f ns: outputs %b while PD is high (%s)", $realtime, outputs, where);
    end
  endtask

  initial begin
    #0.001 armed = 1'b1;
    expect_cleared("before the first clock");

    repeat (4) begin
      @(negedge clk);
      expect_cleared("clocked");
    end

    // release just after an edge and run through the wake and one frame
    @(posedge clk);
    #10 pd = 1'b0;
    repeat (FrameCycles + 24) @(posedge clk);
    if (ready !== 1'b1) begin
      failures++;
      $display("%0.1f ns: ready is %b after a whole frame", $realtime, ready);
    end

    pd = 1'b1;
    #1 expect_cleared("after PD");
    repeat (2) @(posedge clk);
    #1 expect_cleared("PD held");

    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
