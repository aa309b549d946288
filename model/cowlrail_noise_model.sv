// Integrated output noise of cowlrail, 10 Hz to 100 kHz, from block parameters.
module cowlrail_noise_model;
  import cowlrail_math::*;

  localparam real F_LOW = 10.0;
  localparam real F_HIGH = 1e5;
  localparam int PER_DECADE = 100;
  localparam int POINTS = 4 * PER_DECADE + 1;
  localparam int COUNT = 33;

  // PARAMETERS
  real ref_white, ref_flicker, ref_slope;
  real ea_white, ea_flicker, ea_slope;
  real aux_white, aux_flicker, aux_slope;
  real divider_white, divider_flicker, divider_slope;
  real r3_white, r3_flicker, r3_slope;
  real pass_white, pass_flicker, pass_slope;     // drain current, A/rtHz
  real ea_gain, ea_pole_hz, ea_zero_hz, ea_gate_pole_hz;
  real divider_ratio, divider_zero_hz, divider_pole_hz;
  real boost_zero_hz, boost_pole_hz, aux_bandwidth_hz;
  real pass_gm, pass_ro, load_conductance;
  real cout, esr;

  real frequency;

  // SOURCES
  real ref_power, ea_power, aux_power, divider_power, r3_power, pass_power;

  cowlrail_noise_source reference_source (.frequency, .white(ref_white), .flicker(ref_flicker),
    .slope(ref_slope), .power(ref_power));
  cowlrail_noise_source ea_source (.frequency, .white(ea_white), .flicker(ea_flicker),
    .slope(ea_slope), .power(ea_power));
  cowlrail_noise_source aux_source (.frequency, .white(aux_white), .flicker(aux_flicker),
    .slope(aux_slope), .power(aux_power));
  cowlrail_noise_source divider_source (.frequency, .white(divider_white),
    .flicker(divider_flicker), .slope(divider_slope), .power(divider_power));
  cowlrail_noise_source r3_source (.frequency, .white(r3_white), .flicker(r3_flicker),
    .slope(r3_slope), .power(r3_power));
  cowlrail_noise_source pass_source (.frequency, .white(pass_white), .flicker(pass_flicker),
    .slope(pass_slope), .power(pass_power));

  // TRANSFERS
  real ea_re, ea_im, beta_re, beta_im, tap_re, tap_im;
  real boost_re, boost_im, r3_re, r3_im, z_re, z_im;
  real t_re, t_im, in_re, in_im, pass_re, pass_im;

  cowlrail_error_amp error_amp (.frequency, .gain(ea_gain), .pole_hz(ea_pole_hz),
    .zero_hz(ea_zero_hz), .gate_pole_hz(ea_gate_pole_hz), .re(ea_re), .im(ea_im));
  cowlrail_divider divider (.frequency, .ratio(divider_ratio), .zero_hz(divider_zero_hz),
    .pole_hz(divider_pole_hz), .beta_re, .beta_im, .tap_re, .tap_im);
  cowlrail_boost boost (.frequency, .zero_hz(boost_zero_hz), .pole_hz(boost_pole_hz),
    .bandwidth_hz(aux_bandwidth_hz), .boost_re, .boost_im, .r3_re, .r3_im);
  cowlrail_output_stage output_stage (.frequency, .ro(pass_ro), .load_conductance,
    .cout, .esr, .z_re, .z_im);
  cowlrail_loop loop (.ea_re, .ea_im, .gm(pass_gm), .z_re, .z_im, .beta_re, .beta_im,
    .boost_re, .boost_im, .t_re, .t_im, .in_re, .in_im, .pass_re, .pass_im);

  // OUTPUT DENSITY SQUARED BY SOURCE
  // REF and the EA input see H_in. Sources in the feedback path reach FB
  // through A_fb (aux input, divider at X) or through C3 alone (R3), and FB
  // enters the EA like REF. The pass device's drain noise sees Zout / (1 + T).
  real out_ref, out_ea, out_aux, out_divider, out_r3, out_pass, out_total;

  task automatic sum_sources;
    real in_gain, boost_gain;
    in_gain = magnitude_squared(in_re, in_im);
    boost_gain = magnitude_squared(boost_re, boost_im);
    out_ref = in_gain * ref_power;
    out_ea = in_gain * ea_power;
    out_aux = in_gain * boost_gain * aux_power;
    out_divider = in_gain * boost_gain * magnitude_squared(tap_re, tap_im) * divider_power;
    out_r3 = in_gain * magnitude_squared(r3_re, r3_im) * r3_power;
    out_pass = magnitude_squared(pass_re, pass_im) * pass_power;
    out_total = out_ref + out_ea + out_aux + out_divider + out_r3 + out_pass;
  endtask

  // READING
  // Noise levels and slopes come first, and they may be zero
  string names [COUNT];
  real value [COUNT];
  bit [COUNT-1:0] seen;

  initial
    names = '{
    "ref_white", "ref_flicker", "ref_slope", "ea_white",
    "ea_flicker", "ea_slope", "aux_white", "aux_flicker",
    "aux_slope", "divider_white", "divider_flicker", "divider_slope",
    "r3_white", "r3_flicker", "r3_slope", "pass_white",
    "pass_flicker", "pass_slope", "ea_gain", "ea_pole_hz",
    "ea_zero_hz", "ea_gate_pole_hz", "divider_ratio", "divider_zero_hz",
    "divider_pole_hz", "boost_zero_hz", "boost_pole_hz", "aux_bandwidth_hz",
    "pass_gm", "pass_ro", "load_conductance", "cout",
    "esr"
    };

  task automatic set_parameter(input string key, input real number);
    for (int index = 0; index < COUNT; index++)
      if (key == names[index]) begin
        if (seen[index])
          $fatal(1, "parameter %s given twice", key);
        if (!is_finite(number))
          $fatal(1, "parameter %s is not finite", key);
        if (number < 0.0)
          $fatal(1, "parameter %s is negative (%g)", key, number);
        if (index >= 18 && number == 0.0 && names[index] != "load_conductance"
            && names[index] != "esr")
          $fatal(1, "parameter %s is zero", key);
        seen[index] = 1'b1;
        value[index] = number;
        return;
      end
    $fatal(1, "unknown parameter \"%s\"", key);
  endtask

  task automatic take_parameters;
    ref_white = value[0];
    ref_flicker = value[1];
    ref_slope = value[2];
    ea_white = value[3];
    ea_flicker = value[4];
    ea_slope = value[5];
    aux_white = value[6];
    aux_flicker = value[7];
    aux_slope = value[8];
    divider_white = value[9];
    divider_flicker = value[10];
    divider_slope = value[11];
    r3_white = value[12];
    r3_flicker = value[13];
    r3_slope = value[14];
    pass_white = value[15];
    pass_flicker = value[16];
    pass_slope = value[17];
    ea_gain = value[18];
    ea_pole_hz = value[19];
    ea_zero_hz = value[20];
    ea_gate_pole_hz = value[21];
    divider_ratio = value[22];
    divider_zero_hz = value[23];
    divider_pole_hz = value[24];
    boost_zero_hz = value[25];
    boost_pole_hz = value[26];
    aux_bandwidth_hz = value[27];
    pass_gm = value[28];
    pass_ro = value[29];
    load_conductance = value[30];
    cout = value[31];
    esr = value[32];
  endtask

  task automatic read_parameters(input string path);
    int file, fields, line_number;
    string line, key, extra;
    real number;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      key = "";
      fields = $sscanf(line, "%s = %f %s", key, number, extra);
      if (key == "" || key.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "%s line %0d is not \"name = number\": %s", path, line_number, line);
      set_parameter(key, number);
    end
    $fclose(file);
    if (seen != {COUNT{1'b1}})
      $fatal(1, "%s lacks parameters (given %b)", path, seen);
    take_parameters();
    if (ref_slope > 3.0 || ea_slope > 3.0 || aux_slope > 3.0 || divider_slope > 3.0
        || r3_slope > 3.0 || pass_slope > 3.0)
      $fatal(1, "a flicker slope above 3 is not a flicker fit");
  endtask

  // SWEEP AND INTEGRATION
  real grid [POINTS];
  real total [POINTS];
  real by_source [6][POINTS];
  real source_power [6];
  real ref_own_power, total_power, previous_t, crossover_hz;

  function automatic real spot_density(input real at);
    int k;
    k = $rtoi($floor($ln(at / F_LOW) / $ln(10.0) * PER_DECADE + 0.5));
    return $sqrt(total[k]);
  endfunction

  initial begin
    string parameter_path, density_path;
    int file;
    real own [POINTS];

    if (!$value$plusargs("parameters=%s", parameter_path))
      $fatal(1, "no +parameters=FILE given");
    read_parameters(parameter_path);

    for (int k = 0; k < POINTS; k++) begin
      frequency = (k == POINTS - 1) ? F_HIGH : F_LOW * $pow(10.0, real'(k) / PER_DECADE);
      #1;
      sum_sources();
      grid[k] = frequency;
      total[k] = out_total;
      by_source[0][k] = out_ref;
      by_source[1][k] = out_ea;
      by_source[2][k] = out_aux;
      by_source[3][k] = out_divider;
      by_source[4][k] = out_r3;
      by_source[5][k] = out_pass;
      own[k] = ref_power;
      if (!is_finite(out_total))
        $fatal(1, "output density is not finite at %g Hz", frequency);
    end

    total_power = 0.0;
    ref_own_power = 0.0;
    for (int s = 0; s < 6; s++)
      source_power[s] = 0.0;
    for (int k = 1; k < POINTS; k++) begin
      total_power += segment_power(grid[k-1], total[k-1], grid[k], total[k]);
      ref_own_power += segment_power(grid[k-1], own[k-1], grid[k], own[k]);
      for (int s = 0; s < 6; s++)
        source_power[s] += segment_power(grid[k-1], by_source[s][k-1], grid[k], by_source[s][k]);
    end
    if (ref_own_power <= 0.0)
      $fatal(1, "the reference has no noise of its own");

    // Loop crossover, searched up to 10 MHz because it can lie above the band
    crossover_hz = 0.0;
    previous_t = 0.0;
    for (int k = 0; k <= 6 * PER_DECADE && crossover_hz == 0.0; k++) begin
      frequency = F_LOW * $pow(10.0, real'(k) / PER_DECADE);
      #1;
      if (k > 0 && magnitude_squared(t_re, t_im) < 1.0 && previous_t >= 1.0)
        crossover_hz = frequency;
      previous_t = magnitude_squared(t_re, t_im);
    end
    if (crossover_hz == 0.0)
      $fatal(1, "the loop gain does not cross unity between 10 Hz and 10 MHz");

    $display("model_uvrms = %.6g", 1e6 * $sqrt(total_power));
    $display("model_ref_ratio = %.6g", $sqrt(source_power[0] / ref_own_power));
    $display("model_share_ref_pct = %.4g", 100.0 * source_power[0] / total_power);
    $display("model_share_ea_pct = %.4g", 100.0 * source_power[1] / total_power);
    $display("model_share_aux_pct = %.4g", 100.0 * source_power[2] / total_power);
    $display("model_share_divider_pct = %.4g", 100.0 * source_power[3] / total_power);
    $display("model_share_r3_pct = %.4g", 100.0 * source_power[4] / total_power);
    $display("model_share_pass_pct = %.4g", 100.0 * source_power[5] / total_power);
    $display("model_density_10_nv = %.5g", 1e9 * spot_density(10.0));
    $display("model_density_100_nv = %.5g", 1e9 * spot_density(100.0));
    $display("model_density_1k_nv = %.5g", 1e9 * spot_density(1e3));
    $display("model_density_10k_nv = %.5g", 1e9 * spot_density(1e4));
    $display("model_density_100k_nv = %.5g", 1e9 * spot_density(1e5));
    $display("model_crossover_khz = %.5g", 1e-3 * crossover_hz);

    // Density file as ngspice's wrdata lays it out: frequency and value pairs
    if ($value$plusargs("density=%s", density_path)) begin
      file = $fopen(density_path, "w");
      if (file == 0)
        $fatal(1, "cannot write %s", density_path);
      for (int k = 0; k < POINTS; k++) begin
        $fwrite(file, "%.10e %.10e", grid[k], $sqrt(total[k]));
        for (int s = 0; s < 6; s++)
          $fwrite(file, " %.10e %.10e", grid[k], $sqrt(by_source[s][k]));
        $fwrite(file, "\n");
      end
      $fclose(file);
    end
    $finish;
  end

endmodule
