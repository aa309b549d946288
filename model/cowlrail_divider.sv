// Resistive divider with its speed-up capacitor, from VOUT to the tap X.
module cowlrail_divider
  import cowlrail_math::*;
(
  input  real frequency,
  input  real ratio,      // R2 / (R1 + R2)
  input  real zero_hz,    // 1/(2 pi R1 C_B)
  input  real pole_hz,    // 1/(2 pi (R1 || R2) C_B)
  output real beta_re,
  output real beta_im,
  output real tap_re,     // shaping of the divider's own noise at X
  output real tap_im
);

  // beta_div(f) = b0 (1 + j f/fz) / (1 + j f/fp)
  task automatic evaluate(input real f, output real b_re, b_im);
    real lead_re, lead_im;
    lead_lag(f, zero_hz, pole_hz, lead_re, lead_im);
    b_re = ratio * lead_re;
    b_im = ratio * lead_im;
  endtask

  always @(frequency, ratio, zero_hz, pole_hz)
    evaluate(frequency, beta_re, beta_im);

  // The resistors' noise sees R1 || R2 || C_B, so it falls above fp
  always @(frequency, pole_hz)
    single_pole(frequency, pole_hz, tap_re, tap_im);

endmodule
