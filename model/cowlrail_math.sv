// Complex arithmetic and band integration for the cowlrail noise model.
package cowlrail_math;

  localparam real PI = 3.14159265358979323846;

  // COMPLEX VALUES AS REAL AND IMAGINARY PARTS
  task automatic complex_multiply(input real ar, ai, br, bi, output real rr, ri);
    rr = ar * br - ai * bi;
    ri = ar * bi + ai * br;
  endtask

  task automatic complex_divide(input real ar, ai, br, bi, output real rr, ri);
    real denominator;
    denominator = br * br + bi * bi;
    rr = (ar * br + ai * bi) / denominator;
    ri = (ai * br - ar * bi) / denominator;
  endtask

  function automatic real magnitude_squared(input real re, im);
    return re * re + im * im;
  endfunction

  // (1 + j f / zero) / (1 + j f / pole)
  task automatic lead_lag(input real frequency, zero, pole, output real re, im);
    complex_divide(1.0, frequency / zero, 1.0, frequency / pole, re, im);
  endtask

  // 1 / (1 + j f / pole)
  task automatic single_pole(input real frequency, pole, output real re, im);
    complex_divide(1.0, 0.0, 1.0, frequency / pole, re, im);
  endtask

  // BAND INTEGRAL
  // Power between two points on the law p = p1 (f / f1)^a that passes through
  // both, which is exact for white and flicker segments. Near a = -1 the
  // series avoids the cancellation in e^b - 1.
  function automatic real segment_power(input real f1, p1, f2, p2);
    real span, b, factor;
    if (p1 <= 0.0 || p2 <= 0.0)
      return 0.5 * (p1 + p2) * (f2 - f1);
    span = $ln(f2 / f1);
    b = $ln(p2 / p1) + span;
    if (b < 1e-6 && b > -1e-6)
      factor = 1.0 + b / 2.0 + b * b / 6.0;
    else
      factor = ($exp(b) - 1.0) / b;
    return p1 * f1 * span * factor;
  endfunction

  function automatic bit is_finite(input real value);
    return value == value && value < 1e308 && value > -1e308;
  endfunction

endpackage
