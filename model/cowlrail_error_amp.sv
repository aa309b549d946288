// Small-signal gain of the error amplifier into the pass gate.
module cowlrail_error_amp
  import cowlrail_math::*;
(
  input  real frequency,
  input  real gain,          // DC gain
  input  real pole_hz,       // dominant pole
  input  real zero_hz,       // 1/(pi R_x C_c)
  input  real gate_pole_hz,  // mid-band output resistance with the pass gate
  output real re,
  output real im
);

  // A(f) = A0 (1 + j f/fz) / ((1 + j f/fp) (1 + j f/fg))
  task automatic evaluate(input real f, output real a_re, a_im);
    real lead_re, lead_im, pole_re, pole_im;
    lead_lag(f, zero_hz, gate_pole_hz, lead_re, lead_im);
    single_pole(f, pole_hz, pole_re, pole_im);
    complex_multiply(gain * lead_re, gain * lead_im, pole_re, pole_im, a_re, a_im);
  endtask

  always @(frequency, gain, pole_hz, zero_hz, gate_pole_hz)
    evaluate(frequency, re, im);

endmodule
