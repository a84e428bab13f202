// -----------------------------------------------------------------------------
// tb_record.sv    Long record under carrier and supply ripple
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_record;

  parameter real STEP = 50e-9;

  localparam real PI          = 3.14159265358979323846;
  localparam real I_DC        = 4e-6;
  localparam real PULSE_SHARE = 0.01;
  localparam real PULSE_WIDTH = 0.3;
  localparam real CARRIER_A   = 2e-6;
  localparam real CARRIER_HZ  = 127.3e3;
  localparam real RIPPLE_V    = 10e-3;
  localparam real RIPPLE_HZ   = 1e6;
  localparam real SLOW_HZ     = 300.0;
  localparam real TRACE_STEP  = 1e-3;

  real        iin, vdd, vout;
  logic [4:0] trim;

  ammnotch #(.T_STEP(STEP)) dut (.iin(iin), .vdd(vdd), .trim(trim), .vout(vout));

  // ---- photocurrent ----------------------------------------------------------
  real beat_hz;

  // a raised-cosine beat over PULSE_WIDTH of each period, 0 to 1
  function automatic real beat(input real t);
    real phase;
    phase = t * beat_hz - $floor(t * beat_hz);
    return (phase < PULSE_WIDTH) ? 0.5 - 0.5 * $cos(2.0 * PI * phase / PULSE_WIDTH) : 0.0;
  endfunction

  // ---- record ------------------------------------------------------------------

  real    record, settle, vdd_dc, t, next_trace;
  real    slow, slow_gain, slow_high, slow_low, fast;
  real    carrier_re, carrier_im, ripple_re, ripple_im;
  real    carrier, ripple, pulse;
  integer code, trace, samples;
  string  trace_name;

  initial begin
    if (!$value$plusargs("record=%f", record)) record = 2.0;
    if (!$value$plusargs("settle=%f", settle)) settle = 0.2;
    if (!$value$plusargs("beat_hz=%f", beat_hz)) beat_hz = 1.2;
    if (settle >= record) $fatal(1, "tb_record: nothing left to read after %g s of settling", settle);
    if (!$value$plusargs("code=%d", code)) code = 12;
    if (code < 0 || code > 31) $fatal(1, "tb_record: +code=%0d is not a trim code", code);
    trace = 0;
    if ($value$plusargs("trace=%s", trace_name)) trace = $fopen(trace_name, "w");

    vdd_dc     = dut.vdd_ref;
    trim       = code;
    iin        = I_DC;
    vdd        = vdd_dc;
    slow       = dut.vout_zero - 50e3 * I_DC;
    slow_gain  = 1.0 - $exp(-2.0 * PI * SLOW_HZ * STEP);
    slow_high  = -1.0;
    slow_low   = 2.0;
    carrier_re = 0.0;
    carrier_im = 0.0;
    ripple_re  = 0.0;
    ripple_im  = 0.0;
    samples    = 0;
    next_trace = 0.0;

    // half a step after the model's own steps
    #(STEP * 0.5e9);
    for (t = 0.0; t < record; t += STEP) begin
      iin = I_DC * (1.0 + PULSE_SHARE * beat(t)) + CARRIER_A * $sin(2.0 * PI * CARRIER_HZ * t);
      vdd = vdd_dc + RIPPLE_V * $sin(2.0 * PI * RIPPLE_HZ * t);
      #(STEP * 1e9);

      // beat through a 300 Hz low-pass, carrier and ripple by lock-in on the rest
      slow += slow_gain * (vout - slow);
      fast  = vout - slow;
      if (t >= settle) begin
        if (slow > slow_high) slow_high = slow;
        if (slow < slow_low)  slow_low  = slow;
        carrier_re += fast * $cos(2.0 * PI * CARRIER_HZ * t);
        carrier_im += fast * $sin(2.0 * PI * CARRIER_HZ * t);
        ripple_re  += fast * $cos(2.0 * PI * RIPPLE_HZ * t);
        ripple_im  += fast * $sin(2.0 * PI * RIPPLE_HZ * t);
        samples++;
      end
      if (trace && t >= next_trace) begin
        $fdisplay(trace, "%.6f %.9f %.9f", t, vout, slow);
        next_trace += TRACE_STEP;
      end
    end

    carrier = 2.0 * $sqrt(carrier_re ** 2 + carrier_im ** 2) / samples;
    ripple  = 2.0 * $sqrt(ripple_re ** 2 + ripple_im ** 2) / samples;
    pulse   = slow_high - slow_low;
    if (trace) $fclose(trace);
    $display("record_s = %.3f", record);
    $display("pulse_mv = %.5f", 1e3 * pulse);
    $display("carrier_uv = %.4f", 1e6 * carrier);
    $display("ripple_uv = %.4f", 1e6 * ripple);
    $display("carrier_to_pulse_db = %.2f", 20.0 * $log10(carrier / pulse));
    $display("ripple_to_pulse_db = %.2f", 20.0 * $log10(ripple / pulse));
    $finish;
  end

endmodule
