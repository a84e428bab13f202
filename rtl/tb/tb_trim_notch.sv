// -----------------------------------------------------------------------------
// tb_trim_notch.sv    Trim register driving the model's notch
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_trim_notch;

  parameter real STEP = 50e-9;

  localparam realtime    HALF_PERIOD = 5.0;
  localparam logic [4:0] NOMINAL     = 5'd12;
  localparam real        I_PD        = 4e-6;
  localparam real        HALF_LSB    = 0.01;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       load  = 1'b0;
  logic [4:0] data  = 5'd0;
  logic [4:0] trim;

  real iin, vdd, vout;

  trim_reg register (.clk(clk), .rst_n(rst_n), .load(load), .data(data), .trim(trim));

  // no carrier here, so a fast operating point saves settling time
  ammnotch #(.T_STEP(STEP), .TAU_OP(100e-6)) dut (.iin(iin), .vdd(vdd), .trim(trim), .vout(vout));

  `include "centre_search.svh"

  always #(HALF_PERIOD) clk = ~clk;

  // ---- checks ------------------------------------------------------------------

  integer failures = 0;
  real    centre_nominal;

  task check_code(input string label, input logic [4:0] expected);
    if (trim !== expected) begin
      $display("FAIL %s: trim %b, expected %0d", label, trim, expected);
      failures++;
    end
  endtask

  // The centre follows the trim law, 1/f0 proportional to 0.76 + 0.02 code,
  // from the model's own centre at the nominal code. A code one off moves it
  // by a whole LSB, twice the tolerance.
  task check_centre(input string label, input integer code);
    real centre, expected, error;
    bit  found;
    w     = 0.0;
    phase = 0.0;
    settle(SETTLE_CODE);
    find_centre(centre, found);
    expected = centre_nominal * (0.76 + 0.02 * NOMINAL) / (0.76 + 0.02 * code);
    error    = centre / expected - 1.0;
    if (!found || error > HALF_LSB || error < -HALF_LSB) begin
      $display("FAIL %s: centre %.0f Hz, expected %.0f Hz for code %0d",
               label, centre, expected, code);
      failures++;
    end else
      $display("tb_trim_notch: %s: code %0d, centre %.0f Hz (%+.2f %%)",
               label, code, centre, 100.0 * error);
  endtask

  task load_code(input logic [4:0] code);
    @(negedge clk);
    data = code;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    data = ~code;
  endtask

  // ---- sequence ------------------------------------------------------------------

  logic [4:0] codes [0:5] = '{5'd0, 5'd31, 5'd5, 5'd20, 5'd27, 5'd12};
  integer     index;
  bit         found;

  initial begin
    phase     = 0.0;
    w         = 0.0;
    sin_drive = 0.0;
    cos_drive = 1.0;
    i_dc      = I_PD;
    iin       = I_PD;
    vdd       = dut.vdd_ref;

    // reset
    #(4 * HALF_PERIOD);
    check_code("in reset", NOMINAL);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check_code("after reset", NOMINAL);
    settle(SETTLE_OP);
    find_centre(centre_nominal, found);
    if (!found) begin
      $display("FAIL no centre at the nominal code");
      failures++;
    end

    // loads
    for (index = 0; index < 6; index++) begin
      load_code(codes[index]);
      check_code("load", codes[index]);
      check_centre("load", codes[index]);
    end

    // data moves with the strobe low
    @(negedge clk);
    data = 5'd3;
    repeat (4) @(negedge clk);
    check_code("strobe low", 5'd12);

    // reset after a load
    load_code(5'd25);
    check_code("load before reset", 5'd25);
    #(1.3);
    rst_n = 1'b0;
    #(1.0);
    check_code("asynchronous reset", NOMINAL);
    rst_n = 1'b1;
    check_centre("after reset", NOMINAL);

    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
