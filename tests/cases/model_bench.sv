// -----------------------------------------------------------------------------
// model_bench.sv    Stimuli and lock-in for the model's unit tests
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_bench;

  parameter real STEP = 20e-9;

  localparam real PI        = 3.14159265358979323846;
  localparam real SETTLE_OP = 1.5e-3;

  real        iin, vdd, vout;
  logic [4:0] trim;

  // no carrier here, so a fast operating point saves settling time
  ammnotch #(.T_STEP(STEP), .TAU_OP(100e-6)) dut (.iin(iin), .vdd(vdd), .trim(trim), .vout(vout));

  // ===========================================================================
  // Drive and lock-in
  // ===========================================================================

  real i_dc, i_amplitude, vdd_dc, vdd_amplitude, freq, w, phase, sin_drive, cos_drive;

  // Every vout read belongs to the drive set one tick, half a step, before.
  task run(input real seconds, input bit fit, output real h_re, output real h_im);
    integer n, steps;
    real    v, v_first, ss, cc, sc, s1, c1, count, vs, vc, v1, det, a, b;

    ss    = 0.0;
    cc    = 0.0;
    sc    = 0.0;
    s1    = 0.0;
    c1    = 0.0;
    count = 0.0;
    vs    = 0.0;
    vc    = 0.0;
    v1    = 0.0;
    steps = $rtoi(seconds / STEP + 0.5);
    v_first = vout;
    for (n = 0; n < steps; n++) begin
      #(STEP * 1e9);
      v      = vout - v_first;
      ss    += sin_drive * sin_drive;
      cc    += cos_drive * cos_drive;
      sc    += sin_drive * cos_drive;
      s1    += sin_drive;
      c1    += cos_drive;
      count += 1.0;
      vs    += v * sin_drive;
      vc    += v * cos_drive;
      v1    += v;
      phase += w * STEP;
      if (phase > 2.0 * PI) phase -= 2.0 * PI;
      sin_drive = $sin(phase);
      cos_drive = $cos(phase);
      iin = i_dc + i_amplitude * sin_drive;
      vdd = vdd_dc + vdd_amplitude * sin_drive;
    end

    // least squares: v = a sin + b cos + offset, per unit of the one tone that is on
    h_re = 0.0;
    h_im = 0.0;
    if (fit) begin
      det = ss * (cc * count - c1 * c1) - sc * (sc * count - c1 * s1) + s1 * (sc * c1 - cc * s1);
      a   = (vs * (cc * count - c1 * c1) - sc * (vc * count - c1 * v1) + s1 * (vc * c1 - cc * v1)) / det;
      b   = (ss * (vc * count - v1 * c1) - vs * (sc * count - c1 * s1) + s1 * (sc * v1 - vc * s1)) / det;
      h_re = a / (i_amplitude + vdd_amplitude);
      h_im = b / (i_amplitude + vdd_amplitude);
    end
  endtask

  function real whole_cycles(input real seconds);
    integer cycles;
    cycles = $rtoi(seconds * freq + 0.5);
    return ((cycles < 1) ? 1 : cycles) / freq;
  endfunction

  task hold(input real seconds);
    real unused_re, unused_im;
    w     = 0.0;
    phase = 0.0;
    run(seconds, 0, unused_re, unused_im);
  endtask

  // ===========================================================================
  // Tests
  // ===========================================================================

  string  test;
  real    ipd, dvdd, v_before, h_re, h_im;
  integer code;

  initial begin
    if (!$value$plusargs("test=%s", test)) $fatal(1, "model_bench: no +test");
    if (!$value$plusargs("ipd=%f", ipd)) ipd = 4e-6;
    if (!$value$plusargs("code=%d", code)) code = 12;
    if (!$value$plusargs("freq=%f", freq)) freq = 10e3;
    if (!$value$plusargs("dvdd=%f", dvdd)) dvdd = 10e-3;
    i_dc          = 0.0;
    i_amplitude   = 0.0;
    vdd_amplitude = 0.0;
    sin_drive     = 0.0;
    cos_drive     = 1.0;
    iin           = 0.0;
    trim          = code;

    #(STEP * 0.5e9);
    vdd_dc = dut.vdd_ref;
    vdd    = vdd_dc;
    hold(100e-6);

    // vout at zero and after a photocurrent step
    if (test == "dc") begin
      $display("vout 0 %.12e", vout);
      i_dc = ipd;
      hold(SETTLE_OP);
      $display("vout %g %.12e", ipd, vout);

    // vout per volt of a supply step
    end else if (test == "supply_dc") begin
      i_dc = ipd;
      hold(SETTLE_OP);
      v_before = vout;
      vdd_dc += dvdd;
      hold(50e-6);
      $display("supply_dc %.12e", (vout - v_before) / dvdd);

    // vout per volt of a supply tone
    end else if (test == "supply_ac") begin
      i_dc = ipd;
      hold(SETTLE_OP);
      vdd_amplitude = dvdd;
      w = 2.0 * PI * freq;
      run(20e-6, 0, h_re, h_im);
      run(whole_cycles(20e-6), 1, h_re, h_im);
      $display("supply_ac %g %.12e %.12e", freq, h_re, h_im);

    // vout per ampere of a 10 nA photocurrent tone
    end else if (test == "response") begin
      i_dc = ipd;
      hold(SETTLE_OP);
      i_amplitude = 10e-9;
      w = 2.0 * PI * freq;
      run(150e-6, 0, h_re, h_im);
      run(whole_cycles(100e-6), 1, h_re, h_im);
      $display("response %g %.12e %.12e", freq, h_re, h_im);

    // trim driven unknown, to a code and to high impedance
    end else if (test == "trim_unknown") begin
      trim = 5'bx1x00;
      hold(100e-6);
      $display("code %0d", dut.code);
      trim = code + 8;
      hold(100e-6);
      $display("code %0d", dut.code);
      trim = 5'bzzzzz;
      hold(100e-6);
      $display("code %0d", dut.code);

    end else
      $fatal(1, "model_bench: unknown test %s", test);
    $finish;
  end

endmodule
