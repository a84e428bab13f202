// -----------------------------------------------------------------------------
// centre_search.svh    Lock-in and notch centre search on the model
// -----------------------------------------------------------------------------
// Included in the body of a testbench that declares STEP, the model's step,
// and drives the model's iin and reads its vout.

  localparam real    PI           = 3.14159265358979323846;
  localparam real    AMPLITUDE    = 10e-9;
  localparam real    F_LOW        = 60e3;
  localparam real    F_HIGH       = 280e3;
  localparam integer COARSE       = 9;
  localparam real    SPAN_FIRST   = 0.01;
  localparam real    SPAN_LEAST   = 0.001;
  localparam real    TOLERANCE    = 1e-4;
  localparam integer ITERATIONS   = 10;
  localparam real    SETTLE_OP    = 1.2e-3;
  localparam real    SETTLE_CODE  = 100e-6;
  localparam real    SETTLE_SCAN  = 25e-6;
  localparam real    WINDOW_SCAN  = 25e-6;
  localparam real    SETTLE_FIT   = 50e-6;
  localparam real    WINDOW_FIT   = 50e-6;

  // ===========================================================================
  // Lock-in
  // ===========================================================================

  real i_dc, w, phase, sin_drive, cos_drive;

  // The model samples iin on whole steps and the bench works half a step later,
  // so every vout read belongs to the drive set one tick before.
  task run(input integer steps, input bit fit, output real h_re, output real h_im);
    integer n;
    real    v, v_first;
    real    ss, cc, sc, s1, c1, count, vs, vc, v1;
    real    det, a, b;

    ss    = 0.0;
    cc    = 0.0;
    sc    = 0.0;
    s1    = 0.0;
    c1    = 0.0;
    count = 0.0;
    vs    = 0.0;
    vc    = 0.0;
    v1    = 0.0;
    v_first = vout;
    for (n = 0; n < steps; n++) begin
      #(STEP * 1e9);
      if (fit) begin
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
      end
      phase += w * STEP;
      if (phase > 2.0 * PI) phase -= 2.0 * PI;
      sin_drive = $sin(phase);
      cos_drive = $cos(phase);
      iin = i_dc + AMPLITUDE * sin_drive;
    end

    // least squares: v = a sin + b cos + offset
    h_re = 0.0;
    h_im = 0.0;
    if (fit) begin
      det = ss * (cc * count - c1 * c1) - sc * (sc * count - c1 * s1) + s1 * (sc * c1 - cc * s1);
      a   = (vs * (cc * count - c1 * c1) - sc * (vc * count - c1 * v1) + s1 * (vc * c1 - cc * v1)) / det;
      b   = (ss * (vc * count - v1 * c1) - vs * (sc * count - c1 * s1) + s1 * (sc * v1 - vc * s1)) / det;
      h_re = a / AMPLITUDE;
      h_im = b / AMPLITUDE;
    end
  endtask

  task settle(input real seconds);
    real unused_re, unused_im;
    run($rtoi(seconds / STEP), 0, unused_re, unused_im);
  endtask

  // H(f) over a whole number of cycles
  task measure(input real f, input real settling, input real window,
               output real h_re, output real h_im);
    integer cycles;
    w = 2.0 * PI * f;
    settle(settling);
    cycles = $rtoi(window * f + 0.5);
    if (cycles < 1) cycles = 1;
    run($rtoi(cycles / (f * STEP) + 0.5), 1, h_re, h_im);
  endtask

  // ===========================================================================
  // Centre search
  // ===========================================================================

  real fit_f [0:2], fit_re [0:2], fit_im [0:2];

  // minimum of |a + b (f - f_mean)|^2 on the three points' complex line
  function real line_minimum;
    real    f_mean, re_mean, im_mean, sxx, b_re, b_im;
    integer k;
    f_mean  = (fit_f[0] + fit_f[1] + fit_f[2]) / 3.0;
    re_mean = (fit_re[0] + fit_re[1] + fit_re[2]) / 3.0;
    im_mean = (fit_im[0] + fit_im[1] + fit_im[2]) / 3.0;
    sxx  = 0.0;
    b_re = 0.0;
    b_im = 0.0;
    for (k = 0; k < 3; k++) begin
      sxx  += (fit_f[k] - f_mean) ** 2;
      b_re += (fit_f[k] - f_mean) * (fit_re[k] - re_mean);
      b_im += (fit_f[k] - f_mean) * (fit_im[k] - im_mean);
    end
    b_re /= sxx;
    b_im /= sxx;
    if (b_re == 0.0 && b_im == 0.0) return -1.0;
    return f_mean - (re_mean * b_re + im_mean * b_im) / (b_re ** 2 + b_im ** 2);
  endfunction

  task find_centre(output real centre, output bit found);
    real    scan_f [0:COARSE-1], scan_re [0:COARSE-1], scan_im [0:COARSE-1];
    real    best_mag2, mag2, f_next, span, moved;
    integer k, best, iteration;

    // coarse scan
    best      = 0;
    best_mag2 = -1.0;
    for (k = 0; k < COARSE; k++) begin
      scan_f[k] = F_LOW * (F_HIGH / F_LOW) ** (k / (COARSE - 1.0));
      measure(scan_f[k], SETTLE_SCAN, WINDOW_SCAN, scan_re[k], scan_im[k]);
      mag2 = scan_re[k] ** 2 + scan_im[k] ** 2;
      if (best_mag2 < 0 || mag2 < best_mag2) begin
        best      = k;
        best_mag2 = mag2;
      end
    end
    found  = 0;
    centre = scan_f[best];
    if (best == 0 || best == COARSE - 1) return;

    // line fit on the neighbours, then on close points until it stops moving
    for (k = 0; k < 3; k++) begin
      fit_f[k]  = scan_f[best - 1 + k];
      fit_re[k] = scan_re[best - 1 + k];
      fit_im[k] = scan_im[best - 1 + k];
    end
    centre = line_minimum();
    span   = SPAN_FIRST;
    for (iteration = 0; iteration < ITERATIONS; iteration++) begin
      if (centre < F_LOW || centre > F_HIGH) return;
      for (k = 0; k < 3; k++) begin
        fit_f[k] = centre * (1.0 + (k - 1) * span);
        measure(fit_f[k], SETTLE_FIT, WINDOW_FIT, fit_re[k], fit_im[k]);
      end
      f_next = line_minimum();
      moved  = (f_next - centre) / centre;
      if (moved < 0) moved = -moved;
      centre = f_next;
      if (moved < TOLERANCE) begin
        found = centre >= F_LOW && centre <= F_HIGH;
        return;
      end
      span = (moved < SPAN_LEAST) ? SPAN_LEAST : (moved > SPAN_FIRST) ? SPAN_FIRST : moved;
    end
  endtask
