// Regulation loop gain and the closed-loop transfers of its noise inputs.
module cowlrail_loop
  import cowlrail_math::*;
(
  input  real ea_re, ea_im,        // error amplifier, FB minus REF to GATE
  input  real gm,                  // pass device
  input  real z_re, z_im,          // output impedance
  input  real beta_re, beta_im,    // divider
  input  real boost_re, boost_im,  // A_fb
  output real t_re, t_im,          // loop gain T = A gm Zout beta_div A_fb
  output real in_re, in_im,        // VOUT over a source at an EA input
  output real pass_re, pass_im     // VOUT over the pass device's drain current
);

  // H_in = A gm Zout / (1 + T) and H_pass = Zout / (1 + T)
  task automatic evaluate(output real loop_re, loop_im, input_re, input_im,
                          drain_re, drain_im);
    real forward_re, forward_im, feedback_re, feedback_im;
    complex_multiply(gm * ea_re, gm * ea_im, z_re, z_im, forward_re, forward_im);
    complex_multiply(beta_re, beta_im, boost_re, boost_im, feedback_re, feedback_im);
    complex_multiply(forward_re, forward_im, feedback_re, feedback_im, loop_re, loop_im);
    complex_divide(forward_re, forward_im, 1.0 + loop_re, loop_im, input_re, input_im);
    complex_divide(z_re, z_im, 1.0 + loop_re, loop_im, drain_re, drain_im);
  endtask

  always @(ea_re, ea_im, gm, z_re, z_im, beta_re, beta_im, boost_re, boost_im)
    evaluate(t_re, t_im, in_re, in_im, pass_re, pass_im);

endmodule
