// Output impedance of the pass device with the output capacitor and its ESR.
module cowlrail_output_stage
  import cowlrail_math::*;
(
  input  real frequency,
  input  real ro,                // pass device at the load current
  input  real load_conductance,  // divider and bleed
  input  real cout,
  input  real esr,
  output real z_re,
  output real z_im
);

  // Zout = ro || 1/G_load || (ESR + 1/(j w Cout))
  task automatic evaluate(input real f, output real r_re, r_im);
    real cap_re, cap_im;
    complex_divide(1.0, 0.0, esr, -1.0 / (2.0 * PI * f * cout), cap_re, cap_im);
    complex_divide(1.0, 0.0, 1.0 / ro + load_conductance + cap_re, cap_im, r_re, r_im);
  endtask

  always @(frequency, ro, load_conductance, cout, esr)
    evaluate(frequency, z_re, z_im);

endmodule
