// -----------------------------------------------------------------------------
// ammnotch.sv    Real-number model of the ammnotch IP
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module ammnotch #(
  parameter real T_STEP = 20e-9,
  parameter string PARAMS = "model/params/tt.txt",
  parameter real TAU_OP = 5e-3
) (
  input  real        iin,
  input  real        vdd,
  input  logic [4:0] trim,
  output real        vout
);

  localparam real    PI         = 3.14159265358979323846;
  localparam real    W_SUP      = 2.0 * PI * 4e6;
  localparam real    W_SUP_FIT  = 2.0 * PI * 1e6;
  localparam real    OP_MOVE    = 20e-9;
  localparam integer OP_MAX     = 64;
  localparam integer CODE_RESET = 12;

  // op row columns
  localparam integer ZP_R = 0, ZP_L = 1, ZN_R = 2, ZN_L = 3, RATIO = 4, LAG = 5,
                     SUP_DC = 6, SUP_RE = 7, SUP_IM = 8, COLUMNS = 9;

  // ===========================================================================
  // Parameter file
  // ===========================================================================

  string  file;
  string  corner;
  real    f_ref, vdd_ref, vout_zero, r_z, tau_z, g_buf, alpha_n, r_s, c_pd;
  integer op_rows;
  real    op_ipd [0:OP_MAX-1];
  real    op     [0:OP_MAX-1][0:COLUMNS-1];
  real    code_g1 [0:31], code_c1 [0:31], code_r2 [0:31], code_c2 [0:31];
  bit     code_seen [0:31];

  string  tokens [0:31];
  integer n_tokens;
  integer line_no;

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  task automatic split(input string line);
    string  token;
    integer i;
    n_tokens = 0;
    token    = "";
    for (i = 0; i < line.len() && line[i] != "#"; i++) begin
      if (!is_space(line[i]))
        token = {token, line.substr(i, i)};
      else if (token.len() > 0) begin
        if (n_tokens < 32) tokens[n_tokens] = token;
        n_tokens++;
        token = "";
      end
    end
    if (token.len() > 0) begin
      if (n_tokens < 32) tokens[n_tokens] = token;
      n_tokens++;
    end
  endtask

  task automatic fail(input string message);
    if (line_no > 0) $fatal(1, "ammnotch: %s, line %0d: %s", file, line_no, message);
    else             $fatal(1, "ammnotch: %s: %s", file, message);
  endtask

  // [+-]digits[.digits][e[+-]digits], at least one mantissa digit
  function automatic bit is_number(input string text);
    integer i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  task automatic number(input integer index, output real value);
    string  text;
    integer count;
    text = tokens[index];
    if (!is_number(text)) fail({"not a number: ", text});
    count = $sscanf(text, "%f", value);
    if (count != 1) fail({"not a number: ", text});
  endtask

  task automatic expect_values(input integer count);
    string key;
    key = tokens[0];
    if (n_tokens != count + 1)
      fail($sformatf("%s takes %0d values, found %0d", key, count, n_tokens - 1));
  endtask

  // scalar keys
  localparam integer F_REF = 0, VDD = 1, VOUT_ZERO = 2, R_Z = 3, TAU_Z = 4, G_BUF = 5,
                     ALPHA_N = 6, R_S = 7, C_PD = 8, SCALARS = 9;

  real    scalar      [0:SCALARS-1];
  integer scalar_seen [0:SCALARS-1];

  function automatic integer scalar_index(input string key);
    if (key == "f_ref")     return F_REF;
    if (key == "vdd")       return VDD;
    if (key == "vout_zero") return VOUT_ZERO;
    if (key == "r_z")       return R_Z;
    if (key == "tau_z")     return TAU_Z;
    if (key == "g_buf")     return G_BUF;
    if (key == "alpha_n")   return ALPHA_N;
    if (key == "r_s")       return R_S;
    if (key == "c_pd")      return C_PD;
    return -1;
  endfunction

  function automatic string scalar_name(input integer index);
    case (index)
      F_REF:     return "f_ref";
      VDD:       return "vdd";
      VOUT_ZERO: return "vout_zero";
      R_Z:       return "r_z";
      TAU_Z:     return "tau_z";
      G_BUF:     return "g_buf";
      ALPHA_N:   return "alpha_n";
      R_S:       return "r_s";
      default:   return "c_pd";
    endcase
  endfunction

  task automatic load;
    integer fd, index, column, code, i;
    bit     corner_seen;
    string  line, key, text;
    real    value;

    file = PARAMS;
    if ($value$plusargs("ammnotch_params=%s", text)) file = text;
    line_no = 0;
    fd = $fopen(file, "r");
    if (fd == 0) fail("cannot open the parameter file");

    corner_seen = 0;
    for (index = 0; index < SCALARS; index++) scalar_seen[index] = 0;
    for (code = 0; code < 32; code++) code_seen[code] = 0;
    op_rows = 0;

    while ($fgets(line, fd) > 0) begin
      line_no++;
      split(line);
      if (n_tokens == 0) continue;
      key   = tokens[0];
      index = scalar_index(key);

      // name and scalars
      if (key == "corner") begin
        expect_values(1);
        if (corner_seen) fail("corner given twice");
        corner_seen = 1;
        corner = tokens[1];
      end else if (index >= 0) begin
        expect_values(1);
        if (scalar_seen[index]) fail({key, " given twice"});
        scalar_seen[index] = 1;
        number(1, value);
        scalar[index] = value;

      // operating point rows
      end else if (key == "op") begin
        expect_values(1 + COLUMNS);
        if (op_rows == OP_MAX) fail($sformatf("more than %0d op rows", OP_MAX));
        number(1, value);
        op_ipd[op_rows] = value;
        if (op_rows > 0 && op_ipd[op_rows] <= op_ipd[op_rows - 1])
          fail("op rows must have strictly increasing I_pd");
        for (column = 0; column < COLUMNS; column++) begin
          number(2 + column, value);
          op[op_rows][column] = value;
        end
        if (op[op_rows][RATIO] <= 0) fail("pn_ratio must be positive");
        if (op[op_rows][LAG] <= -90 || op[op_rows][LAG] >= 90)
          fail("pn_lag_deg must lie within +-90");
        op_rows++;

      // trim code rows
      end else if (key == "code") begin
        expect_values(5);
        text = tokens[1];
        for (i = 0; i < text.len(); i++)
          if (text[i] < "0" || text[i] > "9") fail({"bad code: ", text});
        code = text.atoi();
        if (code > 31) fail({"bad code: ", text});
        if (code_seen[code]) fail({"code given twice: ", text});
        code_seen[code] = 1;
        number(2, value);
        code_g1[code] = value;
        number(3, value);
        code_c1[code] = value;
        number(4, value);
        code_r2[code] = value;
        number(5, value);
        code_c2[code] = value;
        if (code_g1[code] <= 0 || code_c1[code] <= 0 || code_r2[code] <= 0 || code_c2[code] <= 0)
          fail("code row values must be positive");

      end else
        fail({"unknown key: ", key});
    end
    $fclose(fd);

    // completeness
    line_no = 0;
    if (!corner_seen) fail("corner missing");
    for (index = 0; index < SCALARS; index++)
      if (!scalar_seen[index]) fail({scalar_name(index), " missing"});
    if (op_rows < 2) fail("at least two op rows are needed");
    for (code = 0; code < 32; code++)
      if (!code_seen[code]) fail($sformatf("code %0d missing", code));

    f_ref     = scalar[F_REF];
    vdd_ref   = scalar[VDD];
    vout_zero = scalar[VOUT_ZERO];
    r_z       = scalar[R_Z];
    tau_z     = scalar[TAU_Z];
    g_buf     = scalar[G_BUF];
    alpha_n   = scalar[ALPHA_N];
    r_s       = scalar[R_S];
    c_pd      = scalar[C_PD];
    if (f_ref <= 0)   fail("f_ref must be positive");
    if (vdd_ref <= 0) fail("vdd must be positive");
    if (r_z <= 0)     fail("r_z must be positive");
    if (tau_z < 0)    fail("tau_z must not be negative");
    if (r_s < 0)      fail("r_s must not be negative");
    if (c_pd < 0)     fail("c_pd must not be negative");

    $display("ammnotch: corner %s from %s", corner, file);
  endtask

  // ===========================================================================
  // Operating point and trim
  // ===========================================================================

  ammnotch_filter #(.T_STEP(T_STEP)) op_filter ();
  ammnotch_filter #(.T_STEP(T_STEP)) z_filter ();
  ammnotch_filter #(.T_STEP(T_STEP)) z_pole ();
  ammnotch_filter #(.T_STEP(T_STEP)) sup_filter ();

  real    i_op, i_op_used;
  integer code;
  bit     stale, trim_unknown;

  function real at_op(input integer column);
    integer row;
    real    x;
    if (i_op <= op_ipd[0]) return op[0][column];
    if (i_op >= op_ipd[op_rows - 1]) return op[op_rows - 1][column];
    row = 0;
    while (op_ipd[row + 1] < i_op) row++;
    x = (i_op - op_ipd[row]) / (op_ipd[row + 1] - op_ipd[row]);
    return op[row][column] + x * (op[row + 1][column] - op[row][column]);
  endfunction

  // ===========================================================================
  // Transfers at the operating point
  // ===========================================================================

  task update;
    real g1, c1, r2, c2, w_c;
    real zp_r, zp_l, zn_r, zn_l, ratio, lag, sup_dc, sup_re, sup_im;
    real y1_mag2, z_re, z_im, z_mag2, g1_f, c1_f, r2_f, c2_f;
    real p0, p1, p2, q0, q1, q2, q3, w_ref, tau_p, tau_n, gain_p, gain_n;
    real fit, x_re, x_im, b1, b2;

    g1  = code_g1[code];
    c1  = code_c1[code];
    r2  = code_r2[code];
    c2  = code_c2[code];
    w_c = 1.0 / $sqrt(r2 * c1 * c2 / g1);

    zp_r   = at_op(ZP_R);
    zp_l   = at_op(ZP_L);
    zn_r   = at_op(ZN_R);
    zn_l   = at_op(ZN_L);
    ratio  = at_op(RATIO);
    lag    = at_op(LAG) * PI / 180.0;
    sup_dc = at_op(SUP_DC);
    sup_re = at_op(SUP_RE);
    sup_im = at_op(SUP_IM);

    // input impedances folded in at w_c
    y1_mag2 = g1 ** 2 + (w_c * c1) ** 2;
    z_re    = g1 / y1_mag2 + zp_r;
    z_im    = -w_c * c1 / y1_mag2 + w_c * zp_l;
    z_mag2  = z_re ** 2 + z_im ** 2;
    g1_f    = z_re / z_mag2;
    c1_f    = -z_im / (z_mag2 * w_c);
    r2_f    = r2 + zn_r;
    c2_f    = 1.0 / (1.0 / c2 - w_c ** 2 * zn_l);
    if (g1_f <= 0 || c1_f <= 0 || r2_f <= 0 || c2_f <= 0)
      $fatal(1, "ammnotch: code %0d at %g A leaves a branch with a negative element", code, i_op);

    // p branch current: N_n D_p = (1 + s R2' C2')(G1' + s C1')
    p0 = g1_f;
    p1 = c1_f + r2_f * c2_f * g1_f;
    p2 = r2_f * c2_f * c1_f;

    // denominator: S = s C2' + N_n D_p, Q = S + s c_pd (r_s S + N_n)
    q0 = p0;
    q1 = p1 + c2_f + c_pd * (r_s * p0 + 1.0);
    q2 = p2 + c_pd * (r_s * (p1 + c2_f) + r2_f * c2_f);
    q3 = c_pd * r_s * p2;

    // copy lag: p lags by 1 + s tau_p, or n by 1 + s tau_n when the lag is negative
    w_ref  = 2.0 * PI * f_ref;
    tau_p  = (lag > 0) ? $tan(lag) / w_ref : 0.0;
    tau_n  = (lag < 0) ? -$tan(lag) / w_ref : 0.0;
    gain_p = ratio * $sqrt(1.0 + (w_ref * tau_p) ** 2);
    gain_n = $sqrt(1.0 + (w_ref * tau_n) ** 2);

    // z current: i_z / I_pd = (gain_p N_n D_p / (1 + s tau_p) - gain_n s C2' / (1 + s tau_n)) / Q
    z_filter.bilinear(w_c,
      gain_p * p0,
      gain_p * (p1 + p0 * tau_n) - gain_n * c2_f,
      gain_p * (p2 + p1 * tau_n) - gain_n * c2_f * tau_p,
      gain_p * p2 * tau_n,
      0.0,
      q0,
      q1 + q0 * (tau_p + tau_n),
      q2 + q1 * (tau_p + tau_n),
      q3 + q2 * (tau_p + tau_n),
      q3 * (tau_p + tau_n));

    // supply: A(s) = sup_dc + (b1 s + b2 s^2) / (1 + s/w_p)^2 with A(j w_1m) given
    fit  = W_SUP_FIT / W_SUP;
    x_re = (sup_re - sup_dc) * (1.0 - fit ** 2) - sup_im * 2.0 * fit;
    x_im = (sup_re - sup_dc) * 2.0 * fit + sup_im * (1.0 - fit ** 2);
    b1   = x_im / W_SUP_FIT;
    b2   = -x_re / W_SUP_FIT ** 2;
    sup_filter.bilinear(W_SUP,
      sup_dc, 2.0 * sup_dc / W_SUP + b1, sup_dc / W_SUP ** 2 + b2, 0.0, 0.0,
      1.0, 2.0 / W_SUP, 1.0 / W_SUP ** 2, 0.0, 0.0);

    i_op_used = i_op;
    stale     = 0;
  endtask

  // ===========================================================================
  // Time step
  // ===========================================================================

  real v;

  initial begin
    if (T_STEP <= 0.0 || TAU_OP <= 0.0) $fatal(1, "ammnotch: T_STEP and TAU_OP must be positive");
    load;
    op_filter.bilinear(1.0 / TAU_OP, 1.0, 0.0, 0.0, 0.0, 0.0, 1.0, TAU_OP, 0.0, 0.0, 0.0);

    // z pole, 1 / (1 + s tau_z)
    z_pole.bilinear(2.0 * PI * f_ref, 1.0, 0.0, 0.0, 0.0, 0.0, 1.0, tau_z, 0.0, 0.0, 0.0);

    i_op         = 0.0;
    code         = CODE_RESET;
    stale        = 1;
    trim_unknown = 0;
    vout         = vout_zero;

    // The operating point starts at the first photocurrent, so a long TAU_OP
    // needs no settling.
    #(T_STEP * 1e9);
    op_filter.preset(iin);

    forever begin

      // operating point
      i_op = op_filter.run(iin);
      if (i_op - i_op_used > OP_MOVE || i_op_used - i_op > OP_MOVE) stale = 1;

      // trim code
      if ($isunknown(trim)) begin
        if (!trim_unknown)
          $error("ammnotch: %m trim is unknown at %.3f us, code %0d held", $realtime * 1e-3, code);
        trim_unknown = 1;
      end else begin
        trim_unknown = 0;
        if (trim != code) begin
          code  = trim;
          stale = 1;
        end
      end
      if (stale) update;

      // z and output
      // The supply term is added at vout, because the bench's sup figures already hold the z pole.
      v = vout_zero - g_buf * r_z * alpha_n * z_pole.run(z_filter.run(iin))
          + sup_filter.run(vdd - vdd_ref);
      if (v > vdd) v = vdd;
      if (v < 0.0) v = 0.0;
      vout = v;
      #(T_STEP * 1e9);
    end
  end

endmodule

// =============================================================================
// Discrete filter: bilinear transform, transposed direct form II
// =============================================================================

module ammnotch_filter #(
  parameter real T_STEP = 20e-9
);

  real    b0, b1, b2, b3, b4, a1, a2, a3, a4;
  real    s0, s1, s2, s3;
  integer order;
  real    expansion [0:4][0:4][0:4];
  bit     expanded;

  function real binomial(input integer n, input integer k);
    integer i;
    real    value;
    if (k < 0 || k > n) return 0.0;
    value = 1.0;
    for (i = 1; i <= k; i++) value = value * (n - k + i) / i;
    return value;
  endfunction

  // expansion[n][i][m]: z^-m coefficient of (1 - z^-1)^i (1 + z^-1)^(n - i)
  task expand;
    integer n, i, m, j;
    for (n = 0; n <= 4; n++)
      for (i = 0; i <= 4; i++)
        for (m = 0; m <= 4; m++) begin
          expansion[n][i][m] = 0.0;
          for (j = 0; j <= i; j++)
            expansion[n][i][m] += ((j % 2) ? -1.0 : 1.0) * binomial(i, j) * binomial(n - i, m - j);
        end
    expanded = 1;
  endtask

  // H(s) = sum n_i s^i / sum d_i s^i through s = (2/T)(1 - z^-1)/(1 + z^-1).
  // The polynomials are taken in u = s / w_norm, whose coefficients stay near
  // unity, so u = gain (1 - z^-1)/(1 + z^-1). The states are kept, so a filter
  // can be redefined while it runs.
  task bilinear(input real w_norm, input real n0, n1, n2, n3, n4,
                input real d0, d1, d2, d3, d4);
    real    num [0:4];
    real    den [0:4];
    real    b [0:4];
    real    a [0:4];
    real    gain;
    integer i, m;

    num[0] = n0;
    num[1] = n1 * w_norm;
    num[2] = n2 * w_norm ** 2;
    num[3] = n3 * w_norm ** 3;
    num[4] = n4 * w_norm ** 4;
    den[0] = d0;
    den[1] = d1 * w_norm;
    den[2] = d2 * w_norm ** 2;
    den[3] = d3 * w_norm ** 3;
    den[4] = d4 * w_norm ** 4;
    gain   = 2.0 / (T_STEP * w_norm);

    // Drop vanishing top terms. Padding the order would put a cancelled pole on
    // z = -1, whose leftover state never decays.
    order = 4;
    while (order > 0 && num[order] == 0.0 && den[order] == 0.0) order--;

    if (!expanded) expand;
    for (m = 0; m <= 4; m++) begin
      b[m] = 0.0;
      a[m] = 0.0;
    end
    for (i = 0; i <= order; i++) begin
      num[i] *= gain ** i;
      den[i] *= gain ** i;
    end
    for (m = 0; m <= order; m++)
      for (i = 0; i <= order; i++) begin
        b[m] += num[i] * expansion[order][i][m];
        a[m] += den[i] * expansion[order][i][m];
      end
    if (a[0] == 0.0) $fatal(1, "ammnotch: %m has no discrete form");

    b0 = b[0] / a[0];
    b1 = b[1] / a[0];
    b2 = b[2] / a[0];
    b3 = b[3] / a[0];
    b4 = b[4] / a[0];
    a1 = a[1] / a[0];
    a2 = a[2] / a[0];
    a3 = a[3] / a[0];
    a4 = a[4] / a[0];
    if (order < 4) s3 = 0.0;
    if (order < 3) s2 = 0.0;
    if (order < 2) s1 = 0.0;
    if (order < 1) s0 = 0.0;
  endtask

  // states of a first-order filter at rest with input x
  task preset(input real x);
    if (order != 1) $fatal(1, "ammnotch: %m preset needs a first-order filter");
    s0 = (1.0 - b0) * x;
  endtask

  function real run(input real x);
    real y;
    y  = b0 * x + s0;
    s0 = b1 * x - a1 * y + s1;
    s1 = b2 * x - a2 * y + s2;
    s2 = b3 * x - a3 * y + s3;
    s3 = b4 * x - a4 * y;
    return y;
  endfunction

endmodule
