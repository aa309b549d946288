// Noise density squared of one source with a white floor and a flicker slope.
module cowlrail_noise_source (
  input  real frequency,
  input  real white,      // V/rtHz or A/rtHz
  input  real flicker,    // density at 1 Hz above the white floor
  input  real slope,      // exponent of the flicker power
  output real power
);

  // S(f) = Sw + S1 / f^slope
  always @(frequency, white, flicker, slope)
    power = white * white + flicker * flicker * $pow(frequency, -slope);

endmodule
