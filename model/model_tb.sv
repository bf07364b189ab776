// Testbench that runs the real-number model from the host's pins and records it.

`timescale 1ns / 1ps

module model_tb;

  localparam realtime Period = 1000.0;      // 1 MHz CLK, rising at 500 ns and every 1 us after
  localparam realtime Release = 10510.0;    // PD falls 10 ns after a rising edge, as in the macro benches
  localparam realtime HeldAfter = 20000.0;  // the held value is read 20 us after the refresh sample
  localparam realtime ReadyLimit = 256000.0;

  real  vdda = 1.8, vddd = 1.8, vss = 0.0;
  logic clk = 1'b0;
  logic pd = 1'b1;
  real  vref;
  logic ready;

  canvell_model dut (
    .VDDA(vdda), .VSS(vss), .VDDD(vddd), .CLK(clk), .PD(pd), .VREF(vref), .READY(ready)
  );

  initial begin
    #(Period / 2);
    forever begin
      clk = 1'b1;
      #(Period / 2);
      clk = 1'b0;
      #(Period / 2);
    end
  end

  // RECORD
  // Written like ngspice's wrdata with one scale, so the macro's measurements read it
  string   record_path;
  int      record_file = 0;
  real     record_step_ns = 100.0;
  real     stop_us = 292.0;

  function automatic real level(input logic bit_value);
    return bit_value ? vddd : 0.0;
  endfunction

  task automatic record_line();
    $fdisplay(record_file, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", $realtime * 1e-9,
              vref, level(pd), level(dut.phi_in), level(dut.phi_out), level(dut.phi_fast),
              level(dut.bg_en), dut.hold, dut.vbg, level(ready));
  endtask

  // WAKE-UPS
  // Each wake-up powers the macro down for 40 us, releases PD at the same clock phase,
  // and reads VREF as READY rises and 20 us after the first refresh's sample. The wake
  // sample's filtered tail is still tracking when READY rises.
  task automatic wake_up(input int number, input int log_file);
    realtime released, ready_at, refresh_sample;
    real at_ready;
    pd = 1'b1;
    #40000.0;
    @(posedge clk);
    #10.0;
    pd = 1'b0;
    released = $realtime;

    fork
      @(posedge ready);
      #(ReadyLimit);
    join_any
    disable fork;
    if (ready !== 1'b1) $fatal(1, "model_tb: READY did not rise within a frame of the release");
    ready_at = $realtime;
    at_ready = vref;
    if (dut.phi_in !== 1'b1) $fatal(1, "model_tb: the wake sample ended before READY rose");

    @(negedge dut.phi_in);   // wake sample
    @(negedge dut.phi_in);   // first refresh sample
    refresh_sample = $realtime;
    #(HeldAfter);
    $fdisplay(log_file, "%0d %.6f %.6f %.9e %.9e", number, (ready_at - released) * 1e-3,
              (refresh_sample - released) * 1e-3, at_ready, vref);
  endtask

  int      wakeups = 0;
  string   wake_path;
  int      wake_file;

  initial begin
    void'($value$plusargs("vdda=%f", vdda));
    void'($value$plusargs("vddd=%f", vddd));
    void'($value$plusargs("record_step_ns=%f", record_step_ns));
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("wakeups=%d", wakeups));
    if (record_step_ns <= 0 || stop_us <= 0) $fatal(1, "model_tb: record_step_ns and stop_us must be positive");

    if (wakeups > 0) begin
      if (!$value$plusargs("wake_log=%s", wake_path)) $fatal(1, "model_tb: +wakeups needs +wake_log=FILE");
      wake_file = $fopen(wake_path, "w");
      if (wake_file == 0) $fatal(1, "model_tb: cannot write %s", wake_path);
      $fdisplay(wake_file, "wakeup ready_after_us refresh_after_us vref_at_ready held_after_refresh");
      for (int number = 1; number <= wakeups; number++) wake_up(number, wake_file);
      $fclose(wake_file);
      $display("model_tb: %0d wake-ups written", wakeups);
    end else begin
      if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_tb: give +record=FILE or +wakeups=N");
      record_file = $fopen(record_path, "w");
      if (record_file == 0) $fatal(1, "model_tb: cannot write %s", record_path);
      $fdisplay(record_file, "time v(vref) v(pd) v(phi_in) v(phi_out) v(phi_fast) v(bg_en) v(xdut.hold) v(xdut.vbg) v(ready)");
      fork
        begin
          #(Release);
          pd = 1'b0;
        end
        begin
          while ($realtime <= stop_us * 1e3) begin
            record_line();
            #(record_step_ns);
          end
        end
      join
      $fclose(record_file);
      $display("model_tb: record ends at %0.3f us", $realtime * 1e-3);
    end
    $finish;
  end

endmodule
