// Real-number model of the Canvell sampled reference, sequencer included.

`timescale 1ns / 1ps

// ANALOG BLOCKS
// Each parameter can be set by a plusarg of the same name. The defaults are the model
// bench's fit at the typical corner, rounded, so a bench that sets nothing runs the
// typical part.
// S3 only ties MID to VREF in hold and moves nothing here, so it has no input.
module canvell_analog_model (
  input  real  vdda,
  input  real  vss,
  input  logic bias_en,
  input  logic buf_en,
  input  logic bg_en,
  input  logic phi_fast, // S1f
  input  logic phi_out,  // S1, through Rf
  input  logic phi_in,   // S2
  output real  vbg,
  output real  hold,
  output real  vref
);

  localparam real StepNs = 10.0;
  localparam real FrameUs = 256.0;

  // FITTED PARAMETERS
  real temp_c              = 27.0;
  real bias_delay_us       = 0.467;    // bias_en to the bias within 5%
  real bg_delay_us         = 1.360;    // cold start with the bias: bias_en to VBG's exponential
  real bg_tau_us           = 0.246;    // and its first-order settling, switches open
  real bg_restart_delay_us = 0.131;    // restart with the bias up: bg_en to VBG's exponential
  real bg_restart_tau_us   = 0.354;
  real vbg_v               = 0.60009;
  real track_fast_tau_us   = 1.18;     // HOLD tracking VBG through S1f and S2
  real track_tail_tau_us   = 2.59;     // and through Rf, S1 and S2, S1f open
  real pedestal_mv         = 0.044;    // step on HOLD as S2 opens
  real hold_cap_pf         = 4.0;
  real leak_n_27_fa        = -1.25;    // S2's n+ drain junction, current into HOLD at 27 C
  real leak_n_rise         = 57.6;     // its ratio from 27 C to 70 C
  real leak_p_27_fa        = 1.76;     // S2's p+ source junction
  real leak_p_rise         = 38.1;
  real leak_gidl_fa        = 3.81;     // S2's PMOS GIDL into HOLD, field-driven, flat in temperature
  real buf_slew_v_per_us   = 0.137;    // at a cold start, stage 1 and Cc from VSS
  real buf_tau_us          = 0.880;    // settling after the slew
  real buf_offset_mv       = 0.026;
  real noise_uv            = 0.0;      // sampled noise frozen on HOLD at each S2 opening, rms
  int  seed                = 1;

  function automatic real plusarg(input string name, input real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given)) return given;
    return value;
  endfunction

  initial begin
    temp_c = plusarg("temp_c", temp_c);
    bias_delay_us = plusarg("bias_delay_us", bias_delay_us);
    bg_delay_us = plusarg("bg_delay_us", bg_delay_us);
    bg_tau_us = plusarg("bg_tau_us", bg_tau_us);
    bg_restart_delay_us = plusarg("bg_restart_delay_us", bg_restart_delay_us);
    bg_restart_tau_us = plusarg("bg_restart_tau_us", bg_restart_tau_us);
    vbg_v = plusarg("vbg_v", vbg_v);
    track_fast_tau_us = plusarg("track_fast_tau_us", track_fast_tau_us);
    track_tail_tau_us = plusarg("track_tail_tau_us", track_tail_tau_us);
    pedestal_mv = plusarg("pedestal_mv", pedestal_mv);
    hold_cap_pf = plusarg("hold_cap_pf", hold_cap_pf);
    leak_n_27_fa = plusarg("leak_n_27_fa", leak_n_27_fa);
    leak_n_rise = plusarg("leak_n_rise", leak_n_rise);
    leak_p_27_fa = plusarg("leak_p_27_fa", leak_p_27_fa);
    leak_p_rise = plusarg("leak_p_rise", leak_p_rise);
    leak_gidl_fa = plusarg("leak_gidl_fa", leak_gidl_fa);
    buf_slew_v_per_us = plusarg("buf_slew_v_per_us", buf_slew_v_per_us);
    buf_tau_us = plusarg("buf_tau_us", buf_tau_us);
    buf_offset_mv = plusarg("buf_offset_mv", buf_offset_mv);
    noise_uv = plusarg("noise_uv", noise_uv);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (bias_delay_us < 0 || bg_delay_us < 0 || bg_tau_us <= 0 || bg_restart_delay_us < 0 ||
        bg_restart_tau_us <= 0 || track_fast_tau_us <= 0 || track_tail_tau_us <= 0 ||
        hold_cap_pf <= 0 || buf_slew_v_per_us <= 0 || buf_tau_us <= 0 || noise_uv < 0 ||
        leak_n_rise <= 0 || leak_p_rise <= 0)
      $fatal(1, "canvell_model: a time constant, slew, capacitance or rise ratio is not positive");
    if (temp_c < 0 || temp_c > 70)
      $display("canvell_model: warning: %0.1f C is outside the fitted 0 to 70 C", temp_c);
  end

  // SEEDED GAUSSIAN
  // A xorshift generator and Box-Muller, so Icarus and Verilator draw the same sequence
  longint unsigned state;
  initial state = 64'h9E3779B97F4A7C15 ^ longint'(seed);

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // JUNCTIONS ON HOLD
  // Each current rises by its fitted ratio over 43 C, as an exponential in temperature
  function automatic real junction_a(input real at_27_fa, input real rise);
    return at_27_fa * 1e-15 * (rise ** ((temp_c - 27.0) / 43.0));
  endfunction

  // STATE
  realtime bias_rise = 0, bg_start = 0;
  real     start_tau_us = 1.0;
  logic    bias_up = 1'b0, bg_started;
  logic    phi_in_last = 1'b0;
  logic    supply_fault = 1'b0;
  real     dt_us, leak_a, dv, target;

  initial begin
    vbg = 0.0;
    hold = 0.0;
    vref = 0.0;
  end

  // A bandgap enabled with its bias already up restarts. One enabled with the bias starts
  // cold, counted from the bias enable; bias_up is still the last step's value here.
  always @(posedge bias_en) bias_rise = $realtime;
  always @(posedge bg_en) begin
    if (bias_up) begin
      bg_start = $realtime + bg_restart_delay_us * 1e3;
      start_tau_us = bg_restart_tau_us;
    end else begin
      bg_start = bias_rise + bg_delay_us * 1e3;
      start_tau_us = bg_tau_us;
    end
  end

  always begin
    #(StepNs);
    dt_us = StepNs * 1e-3;

    if ((vdda < 1.62 || vdda > 1.98) && !supply_fault && bias_en)
      $display("canvell_model: error: VDDA at %0.3f V is outside 1.62 to 1.98 V at %0.1f ns",
               vdda, $realtime);
    supply_fault = (vdda < 1.62 || vdda > 1.98) && bias_en;

    // Bias and bandgap start
    bias_up = bias_en && ($realtime - bias_rise >= bias_delay_us * 1e3);
    bg_started = bg_en && $realtime >= bg_start;
    if (!bg_en) vbg = vss;
    else if (bg_started) vbg = vbg + (vbg_v - vbg) * (1.0 - $exp(-dt_us / start_tau_us));

    // Hold node: tracking VBG while S2 is closed, on the fast path through S1f or else
    // through Rf and S1, pedestal and noise as S2 opens, the junctions' charge while it is open
    if (phi_in && phi_fast) begin
      hold = hold + (vbg - hold) * (1.0 - $exp(-dt_us / track_fast_tau_us));
    end else if (phi_in && phi_out) begin
      hold = hold + (vbg - hold) * (1.0 - $exp(-dt_us / track_tail_tau_us));
    end else if (!phi_in) begin
      if (phi_in_last) hold = hold + pedestal_mv * 1e-3 + noise_uv * 1e-6 * gaussian();
      leak_a = junction_a(leak_n_27_fa, leak_n_rise) + junction_a(leak_p_27_fa, leak_p_rise) +
               leak_gidl_fa * 1e-15;
      hold = hold + leak_a / (hold_cap_pf * 1e-12) * dt_us * 1e-6;
    end
    phi_in_last = phi_in;

    // Buffer: slew limit, then first-order settling into 10 pF; pulled to VSS when off
    if (buf_en && bias_up) begin
      target = hold + buf_offset_mv * 1e-3;
      dv = (target - vref) * (1.0 - $exp(-dt_us / buf_tau_us));
      if (dv > buf_slew_v_per_us * dt_us) dv = buf_slew_v_per_us * dt_us;
      if (dv < -buf_slew_v_per_us * dt_us) dv = -buf_slew_v_per_us * dt_us;
      vref = vref + dv;
    end else begin
      vref = vss;
    end
  end

endmodule

// MACRO
// The macro's pins. PD reaches the sequencer alone, as on silicon.
module canvell_model (
  input  real  VDDA,
  input  real  VSS,
  input  real  VDDD,
  input  logic CLK,
  input  logic PD,
  output real  VREF,
  output logic READY
);

  logic bias_en, buf_en, bg_en, phi_fast, phi_out, phi_in, phi_tie;
  real  vbg, hold;

  canvell_seq sequencer (
    .clk(CLK), .pd(PD), .bias_en, .buf_en, .bg_en, .phi_fast, .phi_out, .phi_in, .phi_tie,
    .ready(READY)
  );

  canvell_analog_model analog (
    .vdda(VDDA), .vss(VSS), .bias_en, .buf_en, .bg_en, .phi_fast, .phi_out, .phi_in,
    .vbg, .hold, .vref(VREF)
  );

  // The pin table's supply range, and VDDD at most 0.36 V below VDDA
  always @(negedge PD)
    if (VDDD < 1.62 || VDDD > 1.98 || VDDA - VDDD > 0.36)
      $display("canvell_model: error: VDDD at %0.3f V with VDDA at %0.3f V is outside the pin table",
               VDDD, VDDA);

endmodule
