// Feedback factor boost of the auxiliary amplifier with R3, C3 and C4.
module cowlrail_boost
  import cowlrail_math::*;
(
  input  real frequency,
  input  real zero_hz,       // 1/(2 pi R3 (C3 + C4))
  input  real pole_hz,       // 1/(2 pi R3 C3)
  input  real bandwidth_hz,  // closed auxiliary loop
  output real boost_re,      // A_fb, FBO over X
  output real boost_im,
  output real r3_re,         // FBO over the noise voltage of R3
  output real r3_im
);

  // A_fb(f) = (1 + j f/fz) / (1 + j f/fp) / (1 + j f/fbw)
  task automatic boost(input real f, output real b_re, b_im);
    real lead_re, lead_im, loop_re, loop_im;
    lead_lag(f, zero_hz, pole_hz, lead_re, lead_im);
    single_pole(f, bandwidth_hz, loop_re, loop_im);
    complex_multiply(lead_re, lead_im, loop_re, loop_im, b_re, b_im);
  endtask

  // R3's noise reaches FBO through C3 alone: 1 / (1 + j f/fp) / (1 + j f/fbw)
  task automatic r3_transfer(input real f, output real r_re, r_im);
    real pole_re, pole_im, loop_re, loop_im;
    single_pole(f, pole_hz, pole_re, pole_im);
    single_pole(f, bandwidth_hz, loop_re, loop_im);
    complex_multiply(pole_re, pole_im, loop_re, loop_im, r_re, r_im);
  endtask

  always @(frequency, zero_hz, pole_hz, bandwidth_hz) begin
    boost(frequency, boost_re, boost_im);
    r3_transfer(frequency, r3_re, r3_im);
  end

endmodule
