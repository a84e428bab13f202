// -----------------------------------------------------------------------------
// tb_centre.sv    Notch centre of the model at every code
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_centre;

  parameter real STEP = 50e-9;

  localparam real PASS_HZ    = 10e3;
  localparam real CARRIER_HZ = 127.3e3;

  real        iin, vdd, vout;
  logic [4:0] trim;

  // no carrier here, so a fast operating point saves settling time
  ammnotch #(.T_STEP(STEP), .TAU_OP(100e-6)) dut (.iin(iin), .vdd(vdd), .trim(trim), .vout(vout));

  `include "centre_search.svh"

  // ===========================================================================
  // Codes and currents
  // ===========================================================================

  real    currents [0:2];
  real    centre, ipd, step_asked;
  integer index, n_currents, code, first_code, last_code, failures;
  bit     found, depth;

  // depth at the centre and attenuation at the carrier, both against 10 kHz
  task report_depth(input real centre);
    real pass_re, pass_im, null_re, null_im, carrier_re, carrier_im, pass;
    measure(PASS_HZ, SETTLE_FIT, WINDOW_FIT, pass_re, pass_im);
    measure(centre, SETTLE_FIT, WINDOW_FIT, null_re, null_im);
    measure(CARRIER_HZ, SETTLE_FIT, WINDOW_FIT, carrier_re, carrier_im);
    pass = pass_re ** 2 + pass_im ** 2;
    $display("depth %g %0d %.3f", i_dc, code, 10.0 * $log10(pass / (null_re ** 2 + null_im ** 2)));
    $display("atten %g %0d %.3f", i_dc, code,
             10.0 * $log10(pass / (carrier_re ** 2 + carrier_im ** 2)));
  endtask

  initial begin
    currents[0] = 0.0;
    currents[1] = 4e-6;
    currents[2] = 8e-6;
    n_currents  = 3;
    first_code  = 0;
    last_code   = 31;
    // The step is the model's parameter and is fixed when the bench is compiled.
    if ($value$plusargs("step=%f", step_asked) &&
        (step_asked > STEP * (1.0 + 1e-9) || step_asked < STEP * (1.0 - 1e-9)))
      $fatal(1, "tb_centre: +step=%g asked, compiled for %g; build with -Ptb_centre.STEP=%g",
             step_asked, STEP, step_asked);
    if ($value$plusargs("ipd=%f", ipd)) begin
      currents[0] = ipd;
      n_currents  = 1;
    end
    if ($value$plusargs("code=%d", code)) begin
      if (code < 0 || code > 31) $fatal(1, "tb_centre: +code=%0d is not a trim code", code);
      first_code = code;
      last_code  = code;
    end
    depth     = $test$plusargs("depth");
    failures  = 0;
    phase     = 0.0;
    w         = 0.0;
    sin_drive = 0.0;
    cos_drive = 1.0;
    i_dc      = 0.0;
    iin       = 0.0;
    trim      = 5'd12;

    // half a step after the model's own steps
    #(STEP * 0.5e9);
    vdd = dut.vdd_ref;

    for (index = 0; index < n_currents; index++) begin
      i_dc  = currents[index];
      w     = 0.0;
      phase = 0.0;
      settle(SETTLE_OP);
      for (code = first_code; code <= last_code; code++) begin
        trim  = code;
        w     = 0.0;
        phase = 0.0;
        settle(SETTLE_CODE);
        find_centre(centre, found);
        if (found) begin
          $display("centre %g %0d %.2f", i_dc, code, centre);
          if (depth) report_depth(centre);
        end else begin
          $display("tb_centre: no minimum within %g-%g Hz at %g A, code %0d",
                   F_LOW, F_HIGH, i_dc, code);
          failures++;
        end
      end
    end

    $display("centre_failures = %0d", failures);
    $finish;
  end

endmodule
