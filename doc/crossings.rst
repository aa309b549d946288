Crossings
=========

This record is written by ``scripts/crossings_report.tcl`` from the logs of
``make crossings``, which runs single benches on the schematic through
``crossings/cowlrail_crossings.toml``. Every figure and every row verdict
of those runs is listed, failures included. A bench that printed no figure
is listed with the last line of its log.

aux
---

* ff_cold_high_supply: aux_current_ua=43.778, ibias_ua=2.046, offset_mv=0.022039, aux_dc_gain_db=96.189, aux_unity_hz=2.2969e+06, aux_psrr_10hz_db=97.457, aux_psrr_1k_db=93.881
* ff_cold_high_supply, row aux_dc_gain, met: 96.18901 dB (at least 60) at ff_cold_high_supply
* ff_cold_high_supply, row aux_supply_rejection_10hz, met: 97.45717 dB (at least 70) at ff_cold_high_supply
* ff_cold_high_supply, row aux_supply_rejection_1k, met: 93.88074 dB (at least 70) at ff_cold_high_supply

* ff_hot_high_passives: aux_current_ua=44.457, ibias_ua=2.0426, offset_mv=0.067489, aux_dc_gain_db=88.312, aux_unity_hz=1.2547e+06, aux_psrr_10hz_db=92.815, aux_psrr_1k_db=83.8
* ff_hot_high_passives, row aux_dc_gain, met: 88.31203 dB (at least 60) at ff_hot_high_passives
* ff_hot_high_passives, row aux_supply_rejection_10hz, met: 92.81544 dB (at least 70) at ff_hot_high_passives
* ff_hot_high_passives, row aux_supply_rejection_1k, met: 83.80041 dB (at least 70) at ff_hot_high_passives

* ff_hot_low_supply: aux_current_ua=43.821, ibias_ua=2.0138, offset_mv=0.033685, aux_dc_gain_db=84.494, aux_unity_hz=1.3699e+06, aux_psrr_10hz_db=86.346, aux_psrr_1k_db=82.835
* ff_hot_low_supply, row aux_dc_gain, met: 84.49386 dB (at least 60) at ff_hot_low_supply
* ff_hot_low_supply, row aux_supply_rejection_10hz, met: 86.34614 dB (at least 70) at ff_hot_low_supply
* ff_hot_low_supply, row aux_supply_rejection_1k, met: 82.83481 dB (at least 70) at ff_hot_low_supply

* ss_cold_low_passives: aux_current_ua=42.219, ibias_ua=2.0008, offset_mv=0.0013199, aux_dc_gain_db=90.168, aux_unity_hz=2.4471e+06, aux_psrr_10hz_db=90.363, aux_psrr_1k_db=88.292
* ss_cold_low_passives, row aux_dc_gain, met: 90.16813 dB (at least 60) at ss_cold_low_passives
* ss_cold_low_passives, row aux_supply_rejection_10hz, met: 90.36335 dB (at least 70) at ss_cold_low_passives
* ss_cold_low_passives, row aux_supply_rejection_1k, met: 88.29158 dB (at least 70) at ss_cold_low_passives

* ss_hot_low_supply: aux_current_ua=43.512, ibias_ua=2.0099, offset_mv=0.024204, aux_dc_gain_db=84.331, aux_unity_hz=1.3508e+06, aux_psrr_10hz_db=85.506, aux_psrr_1k_db=87.898
* ss_hot_low_supply, row aux_dc_gain, met: 84.33134 dB (at least 60) at ss_hot_low_supply
* ss_hot_low_supply, row aux_supply_rejection_10hz, met: 85.50643 dB (at least 70) at ss_hot_low_supply
* ss_hot_low_supply, row aux_supply_rejection_1k, met: 87.89835 dB (at least 70) at ss_hot_low_supply

auxloop
-------

* ff_cold_high_supply: ibias_ua=1.6122, pm_deg=86.669, ugf_hz=3.2576e+05, dc_phase_deg=-4.1714, dc_gain_db=91.677, crossings=1, valley_margin_deg=86.669, valley_hz=3.2576e+05
* ff_cold_high_supply, row aux_phase_margin, met on the schematic: 86.6692 deg (at least 45) at ff_cold_high_supply

* ff_hot_high_passives: ibias_ua=2.1635, pm_deg=87.063, ugf_hz=2.4064e+05, dc_phase_deg=-1.9891, dc_gain_db=80.921, crossings=1, valley_margin_deg=19.857, valley_hz=3548.1
* ff_hot_high_passives, row aux_phase_margin, met on the schematic: 87.0633 deg (at least 45) at ff_hot_high_passives

* ff_hot_low_supply: ibias_ua=2.4283, pm_deg=86.733, ugf_hz=2.9509e+05, dc_phase_deg=-1.3223, dc_gain_db=79.24, crossings=1, valley_margin_deg=86.733, valley_hz=2.9509e+05
* ff_hot_low_supply, row aux_phase_margin, met on the schematic: 86.7325 deg (at least 45) at ff_hot_low_supply

* ss_cold_low_passives: ibias_ua=1.8906, pm_deg=86.241, ugf_hz=4.108e+05, dc_phase_deg=-2.587, dc_gain_db=89.635, crossings=1, valley_margin_deg=86.241, valley_hz=4.108e+05
* ss_cold_low_passives, row aux_phase_margin, met on the schematic: 86.2406 deg (at least 45) at ss_cold_low_passives

* ss_hot_low_supply: ibias_ua=2.4827, pm_deg=86.723, ugf_hz=2.9744e+05, dc_phase_deg=-1.508, dc_gain_db=80.594, crossings=1, valley_margin_deg=14.421, valley_hz=4466.8
* ss_hot_low_supply, row aux_phase_margin, met on the schematic: 86.7226 deg (at least 45) at ss_hot_low_supply

bias_dc
-------

* ff_cold_high_supply: isink_ua=7.9277, iself_ua=1.9824, ibea_sweep=1.6053e-06, ibea_sens_pct_per_v=2.3058, ibaux_sens_pct_per_v=2.3058, ibea_end_pct_per_v=1.5977, ibea_match_pct=-0.00024918, rangeb_low_v=0.0014997, rangeb_high_v=2, rangeb_open_v=2
* ff_cold_high_supply, row bias_supply_sensitivity_ea, met on the schematic: 2.30584 %/V (at most 5) at ff_cold_high_supply
* ff_cold_high_supply, row bias_supply_sensitivity_aux, met on the schematic: 2.30584 %/V (at most 5) at ff_cold_high_supply
* ff_cold_high_supply, row rangeb_low, met on the schematic: 0.00149971 V (at most 0.1) at ff_cold_high_supply
* ff_cold_high_supply, row rangeb_high, met on the schematic: 1.99999 V (at least 1.9) at ff_cold_high_supply
* ff_cold_high_supply, row bias_own_current, met on the schematic: 1.98244 uA (at most 6) at ff_cold_high_supply

* ff_hot_high_passives: isink_ua=6.3807, iself_ua=2.5119, ibea_sweep=2.1565e-06, ibea_sens_pct_per_v=1.7769, ibaux_sens_pct_per_v=1.7769, ibea_end_pct_per_v=1.1621, ibea_match_pct=0.00023186, rangeb_low_v=0.0036002, rangeb_high_v=1.9942, rangeb_open_v=2
* ff_hot_high_passives, row bias_supply_sensitivity_ea, met on the schematic: 1.77685 %/V (at most 5) at ff_hot_high_passives
* ff_hot_high_passives, row bias_supply_sensitivity_aux, met on the schematic: 1.77685 %/V (at most 5) at ff_hot_high_passives
* ff_hot_high_passives, row rangeb_low, met on the schematic: 0.00360017 V (at most 0.1) at ff_hot_high_passives
* ff_hot_high_passives, row rangeb_high, met on the schematic: 1.99423 V (at least 1.9) at ff_hot_high_passives
* ff_hot_high_passives, row bias_own_current, met on the schematic: 2.51194 uA (at most 6) at ff_hot_high_passives

* ff_hot_low_supply: isink_ua=7.2604, iself_ua=2.8327, ibea_sweep=2.4475e-06, ibea_sens_pct_per_v=1.8303, ibaux_sens_pct_per_v=1.8303, ibea_end_pct_per_v=1.15, ibea_match_pct=-0.00016343, rangeb_low_v=0.0040898, rangeb_high_v=1.9946, rangeb_open_v=2
* ff_hot_low_supply, row bias_supply_sensitivity_ea, met on the schematic: 1.8303 %/V (at most 5) at ff_hot_low_supply
* ff_hot_low_supply, row bias_supply_sensitivity_aux, met on the schematic: 1.8303 %/V (at most 5) at ff_hot_low_supply
* ff_hot_low_supply, row rangeb_low, met on the schematic: 0.0040898 V (at most 0.1) at ff_hot_low_supply
* ff_hot_low_supply, row rangeb_high, met on the schematic: 1.99461 V (at least 1.9) at ff_hot_low_supply
* ff_hot_low_supply, row bias_own_current, met on the schematic: 2.83267 uA (at most 6) at ff_hot_low_supply

* ss_cold_low_passives: isink_ua=9.9381, iself_ua=2.2811, ibea_sweep=1.9115e-06, ibea_sens_pct_per_v=2.7092, ibaux_sens_pct_per_v=2.7092, ibea_end_pct_per_v=1.5889, ibea_match_pct=0.00015694, rangeb_low_v=0.0021282, rangeb_high_v=2, rangeb_open_v=2
* ss_cold_low_passives, row bias_supply_sensitivity_ea, met on the schematic: 2.70923 %/V (at most 5) at ss_cold_low_passives
* ss_cold_low_passives, row bias_supply_sensitivity_aux, met on the schematic: 2.70923 %/V (at most 5) at ss_cold_low_passives
* ss_cold_low_passives, row rangeb_low, met on the schematic: 0.00212816 V (at most 0.1) at ss_cold_low_passives
* ss_cold_low_passives, row rangeb_high, met on the schematic: 2 V (at least 1.9) at ss_cold_low_passives
* ss_cold_low_passives, row bias_own_current, met on the schematic: 2.28113 uA (at most 6) at ss_cold_low_passives

* ss_hot_low_supply: isink_ua=7.7645, iself_ua=2.8712, ibea_sweep=2.5022e-06, ibea_sens_pct_per_v=2.189, ibaux_sens_pct_per_v=2.189, ibea_end_pct_per_v=1.1888, ibea_match_pct=7.993e-05, rangeb_low_v=0.0048967, rangeb_high_v=1.998, rangeb_open_v=2
* ss_hot_low_supply, row bias_supply_sensitivity_ea, met on the schematic: 2.189 %/V (at most 5) at ss_hot_low_supply
* ss_hot_low_supply, row bias_supply_sensitivity_aux, met on the schematic: 2.189 %/V (at most 5) at ss_hot_low_supply
* ss_hot_low_supply, row rangeb_low, met on the schematic: 0.00489671 V (at most 0.1) at ss_hot_low_supply
* ss_hot_low_supply, row rangeb_high, met on the schematic: 1.99804 V (at least 1.9) at ss_hot_low_supply
* ss_hot_low_supply, row bias_own_current, met on the schematic: 2.87115 uA (at most 6) at ss_hot_low_supply

ea
--

* ff_cold_high_supply: supply_ua=36.878, ibias_ua=1.6118, ibias_pin_v=0.98765, out_v=2.3224, vout_v=1.7999, offset_mv=-0.076527, dc_gain_db=79.914, pole_hz=0.33087, mid_gain=1.4637, zero_hz=2278, gain_inp_10k=1.5034, gain_inn_10k=1.5361, gain_match_pct=-2.1785, rout_mid_kohm=5.0933, noise_10hz_nv=407.43, noise_white_nv=30.275
* ff_cold_high_supply, row ea_dc_gain, met on the schematic: 79.91448 dB (at least 60) at ff_cold_high_supply
* ff_cold_high_supply, row ea_pole, met on the schematic: 0.3308706 Hz (at most 50) at ff_cold_high_supply
* ff_cold_high_supply, row ea_zero, met on the schematic: 2277.992 Hz (at least 1000, at most 5000) at ff_cold_high_supply
* ff_cold_high_supply, row ea_mid_gain, met on the schematic: 1.463678 (at least 1.2, at most 2) at ff_cold_high_supply
* ff_cold_high_supply, row ea_rout_mid, met on the schematic: 5.09326 kOhm (at most 6) at ff_cold_high_supply
* ff_cold_high_supply, row ea_input_symmetry, met on the schematic: -2.17845 % (at least -10, at most 10) at ff_cold_high_supply
* ff_cold_high_supply, row ea_noise_white, met on the schematic: 30.2749 nV/rtHz (at most 40) at ff_cold_high_supply
* ff_cold_high_supply, row ea_noise_flicker, met on the schematic: 407.43 nV/rtHz (at most 700) at ff_cold_high_supply

* ff_hot_high_passives: supply_ua=49.675, ibias_ua=2.1629, ibias_pin_v=0.86247, out_v=2.5585, vout_v=1.7999, offset_mv=-0.048402, dc_gain_db=76.818, pole_hz=0.30881, mid_gain=1.3276, zero_hz=1638, gain_inp_10k=1.3486, gain_inn_10k=1.3636, gain_match_pct=-1.11, rout_mid_kohm=5.7114, noise_10hz_nv=538.14, noise_white_nv=44.116
* ff_hot_high_passives, row ea_dc_gain, met on the schematic: 76.81781 dB (at least 60) at ff_hot_high_passives
* ff_hot_high_passives, row ea_pole, met on the schematic: 0.3088089 Hz (at most 50) at ff_hot_high_passives
* ff_hot_high_passives, row ea_zero, met on the schematic: 1637.975 Hz (at least 1000, at most 5000) at ff_hot_high_passives
* ff_hot_high_passives, row ea_mid_gain, met on the schematic: 1.327582 (at least 1.2, at most 2) at ff_hot_high_passives
* ff_hot_high_passives, row ea_rout_mid, met on the schematic: 5.71141 kOhm (at most 6) at ff_hot_high_passives
* ff_hot_high_passives, row ea_input_symmetry, met on the schematic: -1.11004 % (at least -10, at most 10) at ff_hot_high_passives
* ff_hot_high_passives, row ea_noise_white, missed on the schematic: 44.116 nV/rtHz (at most 40) at ff_hot_high_passives
* ff_hot_high_passives, row ea_noise_flicker, met on the schematic: 538.136 nV/rtHz (at most 700) at ff_hot_high_passives

* ff_hot_low_supply: supply_ua=55.569, ibias_ua=2.4277, ibias_pin_v=0.86757, out_v=1.4456, vout_v=1.7997, offset_mv=-0.17331, dc_gain_db=76.491, pole_hz=0.43028, mid_gain=1.405, zero_hz=2082.5, gain_inp_10k=1.4378, gain_inn_10k=1.4556, gain_match_pct=-1.2408, rout_mid_kohm=5.4366, noise_10hz_nv=523.08, noise_white_nv=41.525
* ff_hot_low_supply, row ea_dc_gain, met on the schematic: 76.49121 dB (at least 60) at ff_hot_low_supply
* ff_hot_low_supply, row ea_pole, met on the schematic: 0.4302825 Hz (at most 50) at ff_hot_low_supply
* ff_hot_low_supply, row ea_zero, met on the schematic: 2082.48 Hz (at least 1000, at most 5000) at ff_hot_low_supply
* ff_hot_low_supply, row ea_mid_gain, met on the schematic: 1.40498 (at least 1.2, at most 2) at ff_hot_low_supply
* ff_hot_low_supply, row ea_rout_mid, met on the schematic: 5.43657 kOhm (at most 6) at ff_hot_low_supply
* ff_hot_low_supply, row ea_input_symmetry, met on the schematic: -1.2408 % (at least -10, at most 10) at ff_hot_low_supply
* ff_hot_low_supply, row ea_noise_white, missed on the schematic: 41.5247 nV/rtHz (at most 40) at ff_hot_low_supply
* ff_hot_low_supply, row ea_noise_flicker, met on the schematic: 523.081 nV/rtHz (at most 700) at ff_hot_low_supply

* ss_cold_low_passives: supply_ua=42.731, ibias_ua=1.8903, ibias_pin_v=1.0294, out_v=1.1195, vout_v=1.7998, offset_mv=-0.11801, dc_gain_db=79.65, pole_hz=0.52208, mid_gain=1.5838, zero_hz=3245, gain_inp_10k=1.6666, gain_inn_10k=1.7161, gain_match_pct=-2.9726, rout_mid_kohm=4.8155, noise_10hz_nv=392.46, noise_white_nv=28.274
* ss_cold_low_passives, row ea_dc_gain, met on the schematic: 79.64964 dB (at least 60) at ss_cold_low_passives
* ss_cold_low_passives, row ea_pole, met on the schematic: 0.5220754 Hz (at most 50) at ss_cold_low_passives
* ss_cold_low_passives, row ea_zero, met on the schematic: 3245.033 Hz (at least 1000, at most 5000) at ss_cold_low_passives
* ss_cold_low_passives, row ea_mid_gain, met on the schematic: 1.583832 (at least 1.2, at most 2) at ss_cold_low_passives
* ss_cold_low_passives, row ea_rout_mid, met on the schematic: 4.81547 kOhm (at most 6) at ss_cold_low_passives
* ss_cold_low_passives, row ea_input_symmetry, met on the schematic: -2.97259 % (at least -10, at most 10) at ss_cold_low_passives
* ss_cold_low_passives, row ea_noise_white, met on the schematic: 28.2737 nV/rtHz (at most 40) at ss_cold_low_passives
* ss_cold_low_passives, row ea_noise_flicker, met on the schematic: 392.463 nV/rtHz (at most 700) at ss_cold_low_passives

* ss_hot_low_supply: supply_ua=56.631, ibias_ua=2.4823, ibias_pin_v=0.90399, out_v=1.351, vout_v=1.7998, offset_mv=-0.12105, dc_gain_db=76.645, pole_hz=0.46299, mid_gain=1.4349, zero_hz=2230.8, gain_inp_10k=1.4728, gain_inn_10k=1.4973, gain_match_pct=-1.6587, rout_mid_kohm=5.4885, noise_10hz_nv=518.69, noise_white_nv=41.246
* ss_hot_low_supply, row ea_dc_gain, met on the schematic: 76.64496 dB (at least 60) at ss_hot_low_supply
* ss_hot_low_supply, row ea_pole, met on the schematic: 0.4629929 Hz (at most 50) at ss_hot_low_supply
* ss_hot_low_supply, row ea_zero, met on the schematic: 2230.767 Hz (at least 1000, at most 5000) at ss_hot_low_supply
* ss_hot_low_supply, row ea_mid_gain, met on the schematic: 1.434864 (at least 1.2, at most 2) at ss_hot_low_supply
* ss_hot_low_supply, row ea_rout_mid, met on the schematic: 5.48849 kOhm (at most 6) at ss_hot_low_supply
* ss_hot_low_supply, row ea_input_symmetry, met on the schematic: -1.6587 % (at least -10, at most 10) at ss_hot_low_supply
* ss_hot_low_supply, row ea_noise_white, missed on the schematic: 41.2462 nV/rtHz (at most 40) at ss_hot_low_supply
* ss_hot_low_supply, row ea_noise_flicker, met on the schematic: 518.694 nV/rtHz (at most 700) at ss_hot_low_supply

fbnet_noise
-----------

* ff_cold_high_supply: ibias_ua=1.6122, resistors_uvrms=22.399, switch_uvrms=2.2783e-05, total_uvrms=44.809
* ff_cold_high_supply, row fbnet_switch_noise, met on the schematic: 2.2783e-05 uVrms (at most 1) at ff_cold_high_supply

* ff_hot_high_passives: ibias_ua=2.1635, resistors_uvrms=28.05, switch_uvrms=2.791e-05, total_uvrms=59.239
* ff_hot_high_passives, row fbnet_switch_noise, met on the schematic: 2.791e-05 uVrms (at most 1) at ff_hot_high_passives

* ff_hot_low_supply: ibias_ua=2.4283, resistors_uvrms=29.366, switch_uvrms=3.0712e-05, total_uvrms=58.354
* ff_hot_low_supply, row fbnet_switch_noise, met on the schematic: 3.0712e-05 uVrms (at most 1) at ff_hot_low_supply

* ss_cold_low_passives: ibias_ua=1.8906, resistors_uvrms=23.271, switch_uvrms=3.358e-05, total_uvrms=43.442
* ss_cold_low_passives, row fbnet_switch_noise, met on the schematic: 3.358e-05 uVrms (at most 1) at ss_cold_low_passives

* ss_hot_low_supply: ibias_ua=2.4827, resistors_uvrms=29.276, switch_uvrms=4.1806e-05, total_uvrms=57.553
* ss_hot_low_supply, row fbnet_switch_noise, met on the schematic: 4.1806e-05 uVrms (at most 1) at ss_hot_low_supply

loop
----

* ff_cold_high_supply iload=0.0 sel18=0.0: ibias_ua=1.6118, pm_deg=55.285, ugf_hz=728.78, dc_phase_deg=-0.16312, dc_gain_db=106.63, crossings=1, valley_margin_deg=11.424, valley_hz=21.135
* ff_cold_high_supply iload=0.0 sel18=1.0: ibias_ua=1.6118, pm_deg=55.975, ugf_hz=626.26, dc_phase_deg=-0.16897, dc_gain_db=106.01, crossings=1, valley_margin_deg=10.925, valley_hz=19.953
* ff_cold_high_supply iload=0.02 sel18=0.0: ibias_ua=1.6117, pm_deg=54.362, ugf_hz=1.4446e+05, dc_phase_deg=-0.18341, dc_gain_db=124.34, crossings=1, valley_margin_deg=54.362, valley_hz=1.4446e+05
* ff_cold_high_supply iload=0.02 sel18=1.0: ibias_ua=1.6117, pm_deg=55.34, ugf_hz=1.4429e+05, dc_phase_deg=-0.18341, dc_gain_db=118.62, crossings=1, valley_margin_deg=55.34, valley_hz=1.4429e+05
* ff_cold_high_supply iload=0.0 sel18=0.0 mismatch: ibias_ua=1.5136..1.6585(sigma 0.0603), pm_deg=55.047..55.44(sigma 0.149), ugf_hz=709.51..737.14(sigma 10.5), dc_phase_deg=-0.16985..-0.15914(sigma 0.00346), dc_gain_db=106.44..106.85(sigma 0.135), crossings=1, valley_margin_deg=11.361..11.451(sigma 0.0336), valley_hz=21.135
* ff_cold_high_supply iload=0.0 sel18=1.0 mismatch: ibias_ua=1.5136..1.6585(sigma 0.0603), pm_deg=55.686..56.139(sigma 0.168), ugf_hz=609.12..633.28(sigma 9.17), dc_phase_deg=-0.17583..-0.16492(sigma 0.00352), dc_gain_db=105.83..106.23(sigma 0.132), crossings=1, valley_margin_deg=10.854..10.956(sigma 0.0361), valley_hz=19.953
* ff_cold_high_supply iload=0.02 sel18=0.0 mismatch: ibias_ua=1.5136..1.6585(sigma 0.0603), pm_deg=53.684..55.167(sigma 0.499), ugf_hz=1.3856e+05..1.4767e+05(sigma 3.37e+03), dc_phase_deg=-0.1928..-0.17756(sigma 0.00481), dc_gain_db=124.14..124.59(sigma 0.141), crossings=1, valley_margin_deg=53.684..55.167(sigma 0.499), valley_hz=1.3856e+05..1.4767e+05(sigma 3.37e+03)
* ff_cold_high_supply iload=0.02 sel18=1.0 mismatch: ibias_ua=1.5136..1.6585(sigma 0.0603), pm_deg=54.639..56.138(sigma 0.492), ugf_hz=1.3837e+05..1.4754e+05(sigma 3.4e+03), dc_phase_deg=-0.19279..-0.17756(sigma 0.0048), dc_gain_db=118.48..118.85(sigma 0.113), crossings=1, valley_margin_deg=54.639..56.138(sigma 0.492), valley_hz=1.3837e+05..1.4754e+05(sigma 3.4e+03)
* ff_cold_high_supply, row phase_margin, met on the schematic: 54.3618 deg (at least 45) at ff_cold_high_supply iload=0.02 sel18=0.0; 4 values from 54.362 to 55.975
* ff_cold_high_supply, row loop_polarity, met on the schematic: -0.183414 deg (at least -30, at most 30) at ff_cold_high_supply iload=0.02 sel18=0.0; 4 values from -0.18341 to -0.16312
* ff_cold_high_supply, row phase_margin_no_load, met on the schematic: 54.3618 deg (at least 45) at ff_cold_high_supply iload=0.02 sel18=0.0; 4 values from 54.362 to 55.975
* ff_cold_high_supply, row loop_valley_margin, met on the schematic: 10.9245 deg (at least 10) at ff_cold_high_supply iload=0.0 sel18=1.0; 4 values from 10.925 to 55.34
* ff_cold_high_supply, row phase_margin_mismatch, met on the schematic: 53.6835 deg (at least 45) at ff_cold_high_supply iload=0.02 sel18=0.0 sample 5; 32 values from 53.684 to 56.139

* ff_hot_high_passives iload=0.0 sel18=0.0: ibias_ua=2.1629, pm_deg=53.936, ugf_hz=357.9, dc_phase_deg=-0.079228, dc_gain_db=87.581, crossings=1, valley_margin_deg=15.698, valley_hz=21.135
* ff_hot_high_passives iload=0.0 sel18=1.0: ibias_ua=2.1629, pm_deg=53.387, ugf_hz=306.92, dc_phase_deg=-0.093428, dc_gain_db=88.758, crossings=1, valley_margin_deg=14.467, valley_hz=19.953
* ff_hot_high_passives iload=0.02 sel18=0.0: ibias_ua=2.1629, pm_deg=57.515, ugf_hz=98176, dc_phase_deg=-0.20974, dc_gain_db=119.61, crossings=1, valley_margin_deg=57.515, valley_hz=98176
* ff_hot_high_passives iload=0.02 sel18=1.0: ibias_ua=2.1629, pm_deg=58.892, ugf_hz=97800, dc_phase_deg=-0.21052, dc_gain_db=113.63, crossings=1, valley_margin_deg=58.892, valley_hz=97800
* ff_hot_high_passives iload=0.0 sel18=0.0 mismatch: ibias_ua=2.076..2.2027(sigma 0.0526), pm_deg=53.693..54.052(sigma 0.13), ugf_hz=350.8..361.43(sigma 3.77), dc_phase_deg=-0.084292..-0.077713(sigma 0.00251), dc_gain_db=87.283..88.5(sigma 0.467), crossings=1, valley_margin_deg=15.162..15.879(sigma 0.278), valley_hz=21.135
* ff_hot_high_passives iload=0.0 sel18=1.0 mismatch: ibias_ua=2.076..2.2027(sigma 0.0526), pm_deg=53.091..53.532(sigma 0.157), ugf_hz=300.67..309.84(sigma 3.24), dc_phase_deg=-0.098679..-0.091963(sigma 0.00261), dc_gain_db=88.528..89.506(sigma 0.383), crossings=1, valley_margin_deg=14.049..14.592(sigma 0.214), valley_hz=18.837..19.953(sigma 0.578)
* ff_hot_high_passives iload=0.02 sel18=0.0 mismatch: ibias_ua=2.076..2.2027(sigma 0.0525), pm_deg=57.141..57.967(sigma 0.272), ugf_hz=95406..99548(sigma 1.51e+03), dc_phase_deg=-0.22086..-0.20513(sigma 0.00593), dc_gain_db=119.46..119.94(sigma 0.158), crossings=1, valley_margin_deg=57.141..57.967(sigma 0.272), valley_hz=95406..99548(sigma 1.51e+03)
* ff_hot_high_passives iload=0.02 sel18=1.0 mismatch: ibias_ua=2.076..2.2027(sigma 0.0525), pm_deg=58.506..59.338(sigma 0.269), ugf_hz=95031..99170(sigma 1.51e+03), dc_phase_deg=-0.22167..-0.20588(sigma 0.00595), dc_gain_db=113.54..113.93(sigma 0.145), crossings=1, valley_margin_deg=58.506..59.338(sigma 0.269), valley_hz=95031..99170(sigma 1.51e+03)
* ff_hot_high_passives, row phase_margin, met on the schematic: 53.3872 deg (at least 45) at ff_hot_high_passives iload=0.0 sel18=1.0; 4 values from 53.387 to 58.892
* ff_hot_high_passives, row loop_polarity, met on the schematic: -0.210521 deg (at least -30, at most 30) at ff_hot_high_passives iload=0.02 sel18=1.0; 4 values from -0.21052 to -0.079228
* ff_hot_high_passives, row phase_margin_no_load, met on the schematic: 53.3872 deg (at least 45) at ff_hot_high_passives iload=0.0 sel18=1.0; 4 values from 53.387 to 58.892
* ff_hot_high_passives, row loop_valley_margin, met on the schematic: 14.4673 deg (at least 10) at ff_hot_high_passives iload=0.0 sel18=1.0; 4 values from 14.467 to 58.892
* ff_hot_high_passives, row phase_margin_mismatch, met on the schematic: 53.0908 deg (at least 45) at ff_hot_high_passives iload=0.0 sel18=1.0 sample 1; 32 values from 53.091 to 59.338

* ff_hot_low_supply iload=0.0 sel18=0.0: ibias_ua=2.4277, pm_deg=53.608, ugf_hz=434.37, dc_phase_deg=-0.062693, dc_gain_db=86.943, crossings=1, valley_margin_deg=15.854, valley_hz=28.184
* ff_hot_low_supply iload=0.0 sel18=1.0: ibias_ua=2.4277, pm_deg=52.903, ugf_hz=372.53, dc_phase_deg=-0.071972, dc_gain_db=87.804, crossings=1, valley_margin_deg=14.673, valley_hz=25.119
* ff_hot_low_supply iload=0.02 sel18=0.0: ibias_ua=2.4277, pm_deg=61.009, ugf_hz=1.0193e+05, dc_phase_deg=-0.14935, dc_gain_db=113.57, crossings=1, valley_margin_deg=61.009, valley_hz=1.0193e+05
* ff_hot_low_supply iload=0.02 sel18=1.0: ibias_ua=2.4277, pm_deg=63.901, ugf_hz=98546, dc_phase_deg=-0.15087, dc_gain_db=103.13, crossings=1, valley_margin_deg=63.901, valley_hz=98546
* ff_hot_low_supply iload=0.0 sel18=0.0 mismatch: ibias_ua=2.3357..2.4706(sigma 0.0564), pm_deg=53.362..53.732(sigma 0.133), ugf_hz=426.13..438.6(sigma 4.4), dc_phase_deg=-0.0665..-0.061553(sigma 0.00189), dc_gain_db=86.63..87.922(sigma 0.5), crossings=1, valley_margin_deg=15.239..16.048(sigma 0.317), valley_hz=26.607..28.184(sigma 0.816)
* ff_hot_low_supply iload=0.0 sel18=1.0 mismatch: ibias_ua=2.3357..2.4706(sigma 0.0564), pm_deg=52.596..53.054(sigma 0.162), ugf_hz=365.28..376(sigma 3.76), dc_phase_deg=-0.075948..-0.070853(sigma 0.00199), dc_gain_db=87.563..88.588(sigma 0.403), crossings=1, valley_margin_deg=14.23..14.81(sigma 0.231), valley_hz=25.119
* ff_hot_low_supply iload=0.02 sel18=0.0 mismatch: ibias_ua=2.3357..2.4706(sigma 0.0564), pm_deg=60.679..61.392(sigma 0.233), ugf_hz=99191..1.0322e+05(sigma 1.47e+03), dc_phase_deg=-0.15682..-0.14607(sigma 0.00403), dc_gain_db=113.42..113.9(sigma 0.158), crossings=1, valley_margin_deg=60.679..61.392(sigma 0.233), valley_hz=99191..1.0322e+05(sigma 1.47e+03)
* ff_hot_low_supply iload=0.02 sel18=1.0 mismatch: ibias_ua=2.3357..2.4706(sigma 0.0564), pm_deg=63.575..64.283(sigma 0.232), ugf_hz=95872..99697(sigma 1.41e+03), dc_phase_deg=-0.1584..-0.14754(sigma 0.00406), dc_gain_db=102.98..103.44(sigma 0.16), crossings=1, valley_margin_deg=63.575..64.283(sigma 0.232), valley_hz=95872..99697(sigma 1.41e+03)
* ff_hot_low_supply, row phase_margin, met on the schematic: 52.903 deg (at least 45) at ff_hot_low_supply iload=0.0 sel18=1.0; 4 values from 52.903 to 63.901
* ff_hot_low_supply, row loop_polarity, met on the schematic: -0.150873 deg (at least -30, at most 30) at ff_hot_low_supply iload=0.02 sel18=1.0; 4 values from -0.15087 to -0.062693
* ff_hot_low_supply, row phase_margin_no_load, met on the schematic: 52.903 deg (at least 45) at ff_hot_low_supply iload=0.0 sel18=1.0; 4 values from 52.903 to 63.901
* ff_hot_low_supply, row loop_valley_margin, met on the schematic: 14.6732 deg (at least 10) at ff_hot_low_supply iload=0.0 sel18=1.0; 4 values from 14.673 to 63.901
* ff_hot_low_supply, row phase_margin_mismatch, met on the schematic: 52.596 deg (at least 45) at ff_hot_low_supply iload=0.0 sel18=1.0 sample 1; 32 values from 52.596 to 64.283

* ss_cold_low_passives iload=0.0 sel18=0.0: ibias_ua=1.8903, pm_deg=55.109, ugf_hz=994.96, dc_phase_deg=-0.11243, dc_gain_db=106.49, crossings=1, valley_margin_deg=11.116, valley_hz=29.854
* ss_cold_low_passives iload=0.0 sel18=1.0: ibias_ua=1.8903, pm_deg=55.728, ugf_hz=854.34, dc_phase_deg=-0.11496, dc_gain_db=105.35, crossings=1, valley_margin_deg=10.878, valley_hz=28.184
* ss_cold_low_passives iload=0.02 sel18=0.0: ibias_ua=1.8903, pm_deg=59.073, ugf_hz=1.5059e+05, dc_phase_deg=-0.11494, dc_gain_db=119.02, crossings=1, valley_margin_deg=59.073, valley_hz=1.5059e+05
* ss_cold_low_passives iload=0.02 sel18=1.0: ibias_ua=1.8903, pm_deg=61.476, ugf_hz=1.4756e+05, dc_phase_deg=-0.1149, dc_gain_db=109.33, crossings=1, valley_margin_deg=61.476, valley_hz=1.4756e+05
* ss_cold_low_passives iload=0.0 sel18=0.0 mismatch: ibias_ua=1.7896..1.942(sigma 0.0641), pm_deg=54.898..55.247(sigma 0.134), ugf_hz=971.53..1006.2(sigma 13), dc_phase_deg=-0.11627..-0.10992(sigma 0.00197), dc_gain_db=106.3..106.68(sigma 0.128), crossings=1, valley_margin_deg=11.058..11.145(sigma 0.0303), valley_hz=29.854
* ss_cold_low_passives iload=0.0 sel18=1.0 mismatch: ibias_ua=1.7896..1.942(sigma 0.0641), pm_deg=55.475..55.877(sigma 0.149), ugf_hz=833.53..863.76(sigma 11.3), dc_phase_deg=-0.11887..-0.11243(sigma 0.00199), dc_gain_db=105.18..105.53(sigma 0.119), crossings=1, valley_margin_deg=10.812..10.906(sigma 0.0326), valley_hz=28.184
* ss_cold_low_passives iload=0.02 sel18=0.0 mismatch: ibias_ua=1.7896..1.942(sigma 0.0641), pm_deg=58.492..59.761(sigma 0.43), ugf_hz=1.4508e+05..1.5352e+05(sigma 3.13e+03), dc_phase_deg=-0.1199..-0.1115(sigma 0.00255), dc_gain_db=118.83..119.24(sigma 0.133), crossings=1, valley_margin_deg=58.492..59.761(sigma 0.43), valley_hz=1.4508e+05..1.5352e+05(sigma 3.13e+03)
* ss_cold_low_passives iload=0.02 sel18=1.0 mismatch: ibias_ua=1.7896..1.942(sigma 0.0641), pm_deg=60.879..62.165(sigma 0.423), ugf_hz=1.4213e+05..1.504e+05(sigma 3.08e+03), dc_phase_deg=-0.11987..-0.11147(sigma 0.00255), dc_gain_db=109.25..109.52(sigma 0.0842), crossings=1, valley_margin_deg=60.879..62.165(sigma 0.423), valley_hz=1.4213e+05..1.504e+05(sigma 3.08e+03)
* ss_cold_low_passives, row phase_margin, met on the schematic: 55.1091 deg (at least 45) at ss_cold_low_passives iload=0.0 sel18=0.0; 4 values from 55.109 to 61.476
* ss_cold_low_passives, row loop_polarity, met on the schematic: -0.114961 deg (at least -30, at most 30) at ss_cold_low_passives iload=0.0 sel18=1.0; 4 values from -0.11496 to -0.11243
* ss_cold_low_passives, row phase_margin_no_load, met on the schematic: 55.1091 deg (at least 45) at ss_cold_low_passives iload=0.0 sel18=0.0; 4 values from 55.109 to 61.476
* ss_cold_low_passives, row loop_valley_margin, met on the schematic: 10.8777 deg (at least 10) at ss_cold_low_passives iload=0.0 sel18=1.0; 4 values from 10.878 to 61.476
* ss_cold_low_passives, row phase_margin_mismatch, met on the schematic: 54.8985 deg (at least 45) at ss_cold_low_passives iload=0.0 sel18=0.0 sample 1; 32 values from 54.898 to 62.165

* ss_hot_low_supply iload=0.0 sel18=0.0: ibias_ua=2.4823, pm_deg=53.585, ugf_hz=474.01, dc_phase_deg=-0.080564, dc_gain_db=92.802, crossings=1, valley_margin_deg=13.447, valley_hz=25.119
* ss_hot_low_supply iload=0.0 sel18=1.0: ibias_ua=2.4823, pm_deg=52.981, ugf_hz=406.36, dc_phase_deg=-0.086826, dc_gain_db=92.376, crossings=1, valley_margin_deg=12.981, valley_hz=23.714
* ss_hot_low_supply iload=0.02 sel18=0.0: ibias_ua=2.4822, pm_deg=61.475, ugf_hz=1.0117e+05, dc_phase_deg=-0.13636, dc_gain_db=113.62, crossings=1, valley_margin_deg=61.475, valley_hz=1.0117e+05
* ss_hot_low_supply iload=0.02 sel18=1.0: ibias_ua=2.4822, pm_deg=64.556, ugf_hz=97851, dc_phase_deg=-0.13717, dc_gain_db=103.11, crossings=1, valley_margin_deg=64.556, valley_hz=97851
* ss_hot_low_supply iload=0.0 sel18=0.0 mismatch: ibias_ua=2.3945..2.5241(sigma 0.0547), pm_deg=53.376..53.691(sigma 0.113), ugf_hz=465.39..478.63(sigma 4.63), dc_phase_deg=-0.083823..-0.079675(sigma 0.00168), dc_gain_db=92.658..93.195(sigma 0.213), crossings=1, valley_margin_deg=13.252..13.502(sigma 0.102), valley_hz=23.714..25.119(sigma 0.497)
* ss_hot_low_supply iload=0.0 sel18=1.0 mismatch: ibias_ua=2.3945..2.5241(sigma 0.0547), pm_deg=52.722..53.118(sigma 0.139), ugf_hz=398.78..410.15(sigma 3.96), dc_phase_deg=-0.090173..-0.085837(sigma 0.00174), dc_gain_db=92.239..92.751(sigma 0.2), crossings=1, valley_margin_deg=12.797..13.037(sigma 0.0971), valley_hz=23.714
* ss_hot_low_supply iload=0.02 sel18=0.0 mismatch: ibias_ua=2.3944..2.524(sigma 0.0547), pm_deg=61.159..61.841(sigma 0.223), ugf_hz=98606..1.0242e+05(sigma 1.38e+03), dc_phase_deg=-0.14286..-0.13332(sigma 0.0035), dc_gain_db=113.47..113.94(sigma 0.153), crossings=1, valley_margin_deg=61.159..61.841(sigma 0.223), valley_hz=98606..1.0242e+05(sigma 1.38e+03)
* ss_hot_low_supply iload=0.02 sel18=1.0 mismatch: ibias_ua=2.3944..2.524(sigma 0.0547), pm_deg=64.245..64.921(sigma 0.223), ugf_hz=95351..98963(sigma 1.33e+03), dc_phase_deg=-0.14377..-0.13411(sigma 0.00356), dc_gain_db=102.97..103.42(sigma 0.156), crossings=1, valley_margin_deg=64.245..64.921(sigma 0.223), valley_hz=95351..98963(sigma 1.33e+03)
* ss_hot_low_supply, row phase_margin, met on the schematic: 52.9813 deg (at least 45) at ss_hot_low_supply iload=0.0 sel18=1.0; 4 values from 52.981 to 64.556
* ss_hot_low_supply, row loop_polarity, met on the schematic: -0.137172 deg (at least -30, at most 30) at ss_hot_low_supply iload=0.02 sel18=1.0; 4 values from -0.13717 to -0.080564
* ss_hot_low_supply, row phase_margin_no_load, met on the schematic: 52.9813 deg (at least 45) at ss_hot_low_supply iload=0.0 sel18=1.0; 4 values from 52.981 to 64.556
* ss_hot_low_supply, row loop_valley_margin, met on the schematic: 12.9812 deg (at least 10) at ss_hot_low_supply iload=0.0 sel18=1.0; 4 values from 12.981 to 64.556
* ss_hot_low_supply, row phase_margin_mismatch, met on the schematic: 52.7219 deg (at least 45) at ss_hot_low_supply iload=0.0 sel18=1.0 sample 1; 32 values from 52.722 to 64.921

noise
-----

* ff_cold_high_supply iload=0.01 sel18=1: ibias_ua=1.6118, vout_uvrms=16.013, ref_out_uvrms=3.2603, ref_own_uvrms=14.08, ref_ratio=0.2316
* ff_cold_high_supply iload=0.01 sel18=1 mismatch: ibias_ua=1.5136..1.6585(sigma 0.0603), vout_uvrms=15.94..16.163(sigma 0.0682), ref_out_uvrms=3.2476..3.2694(sigma 0.00717), ref_own_uvrms=14.066..14.107(sigma 0.0161), ref_ratio=0.2309..0.2323(sigma 0.000447)
* ff_cold_high_supply, row noise, met on the schematic: 16.0132 uVrms (at most 60) at ff_cold_high_supply iload=0.01 sel18=1
* ff_cold_high_supply, row ref_ratio, met on the schematic: 0.2316 (at most 0.4) at ff_cold_high_supply iload=0.01 sel18=1
* ff_cold_high_supply, row noise_stretch, met on the schematic: 16.0132 uVrms (at most 30) at ff_cold_high_supply iload=0.01 sel18=1
* ff_cold_high_supply, row noise_mismatch, met on the schematic: 16.1626 uVrms (at most 60) at ff_cold_high_supply iload=0.01 sel18=1 sample 2; 8 values from 15.94 to 16.163

* ff_hot_high_passives iload=0.01 sel18=1: ibias_ua=2.1629, vout_uvrms=20.322, ref_out_uvrms=4.4129, ref_own_uvrms=20.607, ref_ratio=0.2141
* ff_hot_high_passives iload=0.01 sel18=1 mismatch: ibias_ua=2.076..2.2027(sigma 0.0526), vout_uvrms=20.246..20.441(sigma 0.0584), ref_out_uvrms=4.4021..4.4255(sigma 0.00803), ref_own_uvrms=20.589..20.645(sigma 0.0221), ref_ratio=0.2135..0.2149(sigma 0.000413)
* ff_hot_high_passives, row noise, met on the schematic: 20.3219 uVrms (at most 60) at ff_hot_high_passives iload=0.01 sel18=1
* ff_hot_high_passives, row ref_ratio, met on the schematic: 0.2141 (at most 0.4) at ff_hot_high_passives iload=0.01 sel18=1
* ff_hot_high_passives, row noise_stretch, met on the schematic: 20.3219 uVrms (at most 30) at ff_hot_high_passives iload=0.01 sel18=1
* ff_hot_high_passives, row noise_mismatch, met on the schematic: 20.4408 uVrms (at most 60) at ff_hot_high_passives iload=0.01 sel18=1 sample 2; 8 values from 20.246 to 20.441

* ff_hot_low_supply iload=0.01 sel18=1: ibias_ua=2.4277, vout_uvrms=20.34, ref_out_uvrms=4.1443, ref_own_uvrms=19.27, ref_ratio=0.2151
* ff_hot_low_supply iload=0.01 sel18=1 mismatch: ibias_ua=2.3357..2.4706(sigma 0.0564), vout_uvrms=20.262..20.452(sigma 0.0612), ref_out_uvrms=4.1332..4.1534(sigma 0.00641), ref_own_uvrms=19.253..19.305(sigma 0.021), ref_ratio=0.2143..0.2157(sigma 0.000388)
* ff_hot_low_supply, row noise, met on the schematic: 20.3395 uVrms (at most 60) at ff_hot_low_supply iload=0.01 sel18=1
* ff_hot_low_supply, row ref_ratio, met on the schematic: 0.2151 (at most 0.4) at ff_hot_low_supply iload=0.01 sel18=1
* ff_hot_low_supply, row noise_stretch, met on the schematic: 20.3395 uVrms (at most 30) at ff_hot_low_supply iload=0.01 sel18=1
* ff_hot_low_supply, row noise_mismatch, met on the schematic: 20.4522 uVrms (at most 60) at ff_hot_low_supply iload=0.01 sel18=1 sample 2; 8 values from 20.262 to 20.452

* ss_cold_low_passives iload=0.01 sel18=1: ibias_ua=1.8903, vout_uvrms=16.001, ref_out_uvrms=3.0137, ref_own_uvrms=12.535, ref_ratio=0.2404
* ss_cold_low_passives iload=0.01 sel18=1 mismatch: ibias_ua=1.7896..1.942(sigma 0.0641), vout_uvrms=15.931..16.142(sigma 0.061), ref_out_uvrms=3.0065..3.0192(sigma 0.00429), ref_own_uvrms=12.523..12.558(sigma 0.0143), ref_ratio=0.24..0.241(sigma 0.000307)
* ss_cold_low_passives, row noise, met on the schematic: 16.0012 uVrms (at most 60) at ss_cold_low_passives iload=0.01 sel18=1
* ss_cold_low_passives, row ref_ratio, met on the schematic: 0.2404 (at most 0.4) at ss_cold_low_passives iload=0.01 sel18=1
* ss_cold_low_passives, row noise_stretch, met on the schematic: 16.0012 uVrms (at most 30) at ss_cold_low_passives iload=0.01 sel18=1
* ss_cold_low_passives, row noise_mismatch, met on the schematic: 16.1421 uVrms (at most 60) at ss_cold_low_passives iload=0.01 sel18=1 sample 2; 8 values from 15.931 to 16.142

* ss_hot_low_supply iload=0.01 sel18=1: ibias_ua=2.4822, vout_uvrms=20.173, ref_out_uvrms=4.0435, ref_own_uvrms=18.613, ref_ratio=0.2172
* ss_hot_low_supply iload=0.01 sel18=1 mismatch: ibias_ua=2.3945..2.5241(sigma 0.0547), vout_uvrms=20.097..20.284(sigma 0.0584), ref_out_uvrms=4.0325..4.0519(sigma 0.00625), ref_own_uvrms=18.597..18.648(sigma 0.0204), ref_ratio=0.2165..0.2178(sigma 0.000372)
* ss_hot_low_supply, row noise, met on the schematic: 20.1732 uVrms (at most 60) at ss_hot_low_supply iload=0.01 sel18=1
* ss_hot_low_supply, row ref_ratio, met on the schematic: 0.2172 (at most 0.4) at ss_hot_low_supply iload=0.01 sel18=1
* ss_hot_low_supply, row noise_stretch, met on the schematic: 20.1732 uVrms (at most 30) at ss_hot_low_supply iload=0.01 sel18=1
* ss_hot_low_supply, row noise_mismatch, met on the schematic: 20.2837 uVrms (at most 60) at ss_hot_low_supply iload=0.01 sel18=1 sample 2; 8 values from 20.097 to 20.284

pass
----

* ff_cold_high_supply: vsg_10ma_v=1.2872..1.2872, ro_ohm=709.94, ron_ohm=3.412
* ff_cold_high_supply, row pass_ro, met on the schematic: 709.943 Ohm (at least 600) at ff_cold_high_supply
* ff_cold_high_supply, row pass_ron, met on the schematic: 3.41198 Ohm (at most 10) at ff_cold_high_supply

* ff_hot_high_passives: vsg_10ma_v=1.0543..1.0543, ro_ohm=698.74, ron_ohm=4.6745
* ff_hot_high_passives, row pass_ro, met on the schematic: 698.739 Ohm (at least 600) at ff_hot_high_passives
* ff_hot_high_passives, row pass_ron, met on the schematic: 4.67446 Ohm (at most 10) at ff_hot_high_passives

* ff_hot_low_supply: vsg_10ma_v=1.0543..1.0543, ro_ohm=698.74, ron_ohm=4.6745
* ff_hot_low_supply, row pass_ro, met on the schematic: 698.739 Ohm (at least 600) at ff_hot_low_supply
* ff_hot_low_supply, row pass_ron, met on the schematic: 4.67446 Ohm (at most 10) at ff_hot_low_supply

* ss_cold_low_passives: vsg_10ma_v=1.3804..1.3804, ro_ohm=743.7, ron_ohm=4.0728
* ss_cold_low_passives, row pass_ro, met on the schematic: 743.695 Ohm (at least 600) at ss_cold_low_passives
* ss_cold_low_passives, row pass_ron, met on the schematic: 4.07275 Ohm (at most 10) at ss_cold_low_passives

* ss_hot_low_supply: vsg_10ma_v=1.1489, ro_ohm=727.72, ron_ohm=5.2885
* ss_hot_low_supply, row pass_ro, met on the schematic: 727.719 Ohm (at least 600) at ss_hot_low_supply
* ss_hot_low_supply, row pass_ron, met on the schematic: 5.28846 Ohm (at most 10) at ss_hot_low_supply

powerup
-------

* ff_cold_high_supply iload=0.01 sel18=0: final=1.1999, peak=1.1999, lowest=-8.9141e-07, t_supply=6.9167e-05, t_settled=0.0083912, t_rise10=0.0029914, t_rise90=0.0037438, t_ref50=0.0019433, t_ref95=0.0038618, settle_ms=8.3221, overshoot_pct=0, final_err_pct=-0.01225, vout_min_v=-8.914e-07, vout_dip_pct=1.0797, iin_peak_ma=19.648, rise_ms=0.75246, refss_ramp_ms=1.9185
* ff_cold_high_supply iload=0.01 sel18=1: final=1.7995, peak=1.7995, lowest=-9.6822e-07, t_supply=6.9167e-05, t_settled=0.00839, t_rise10=0.003001, t_rise90=0.0037486, t_ref50=0.0019422, t_ref95=0.0038607, settle_ms=8.3208, overshoot_pct=-5.5572e-05, final_err_pct=-0.029222, vout_min_v=-9.6822e-07, vout_dip_pct=0.34517, iin_peak_ma=23.082, rise_ms=0.74761, refss_ramp_ms=1.9185
* ff_cold_high_supply iload=0.01 ramp_us=10 sel18=0: final=1.1998, peak=1.1998, lowest=-8.9427e-07, t_supply=6.9167e-06, t_settled=0.0083505, t_rise10=0.0029507, t_rise90=0.0037032, t_ref50=0.0019026, t_ref95=0.0038211, settle_ms=8.3436, overshoot_pct=0, final_err_pct=-0.0135, vout_min_v=-8.9427e-07, vout_dip_pct=1.0798, iin_peak_ma=19.65, rise_ms=0.75245, refss_ramp_ms=1.9185
* ff_cold_high_supply iload=0.01 ramp_us=10 sel18=1: final=1.7995, peak=1.7995, lowest=-9.692e-07, t_supply=6.9167e-06, t_settled=0.0083497, t_rise10=0.0029605, t_rise90=0.0037081, t_ref50=0.0019017, t_ref95=0.0038202, settle_ms=8.3428, overshoot_pct=0, final_err_pct=-0.030444, vout_min_v=-9.692e-07, vout_dip_pct=0.34501, iin_peak_ma=23.079, rise_ms=0.7476, refss_ramp_ms=1.9185
* ff_cold_high_supply iload=0.01 ramp_us=10000 sel18=0: final=1.2001, peak=1.2001, lowest=-7.23e-07, t_supply=0.0069167, t_settled=0.012152, t_rise10=0.0066888, t_rise90=0.0074707, t_ref50=0.0056063, t_ref95=0.0075904, settle_ms=5.2354, overshoot_pct=0, final_err_pct=0.0086667, vout_min_v=-7.23e-07, vout_dip_pct=0.9673, iin_peak_ma=19.336, rise_ms=0.7819, refss_ramp_ms=1.9841
* ff_cold_high_supply iload=0.01 ramp_us=10000 sel18=1: final=1.7998, peak=1.7998, lowest=-7.4675e-07, t_supply=0.0069167, t_settled=0.012153, t_rise10=0.0066991, t_rise90=0.0074769, t_ref50=0.0056063, t_ref95=0.0075904, settle_ms=5.2359, overshoot_pct=0, final_err_pct=-0.0085, vout_min_v=-7.4675e-07, vout_dip_pct=0.47059, iin_peak_ma=22.521, rise_ms=0.77774, refss_ramp_ms=1.9841
* ff_cold_high_supply iload=0.01 range_open=1 sel18=0: final=1.1999, peak=1.1999, lowest=-8.8815e-07, t_supply=6.9167e-05, t_settled=0.0083911, t_rise10=0.0029913, t_rise90=0.0037438, t_ref50=0.0019433, t_ref95=0.0038617, settle_ms=8.322, overshoot_pct=0, final_err_pct=-0.01225, vout_min_v=-8.8815e-07, vout_dip_pct=1.0799, iin_peak_ma=19.65, rise_ms=0.75246, refss_ramp_ms=1.9185
* ff_cold_high_supply, row startup_time, met on the schematic: 8.32207 ms (at most 10) at ff_cold_high_supply iload=0.01 sel18=0; 2 values from 8.3208 to 8.3221
* ff_cold_high_supply, row startup_overshoot, met on the schematic: 0 % (at most 5) at ff_cold_high_supply iload=0.01 sel18=0; 2 values from -5.5572e-05 to 0
* ff_cold_high_supply, row startup_final, met on the schematic: -0.0292222 % (at least -2, at most 2) at ff_cold_high_supply iload=0.01 sel18=1; 2 values from -0.029222 to -0.01225
* ff_cold_high_supply, row startup_dip, missed on the schematic: 1.0798 % (at most 1) at ff_cold_high_supply iload=0.01 ramp_us=10 sel18=0; 4 values from 0.34501 to 1.0798, 1 outside
* ff_cold_high_supply, row startup_inrush, met on the schematic: 23.0788 mA (at most 40) at ff_cold_high_supply iload=0.01 ramp_us=10 sel18=1; 4 values from 19.336 to 23.079
* ff_cold_high_supply, row startup_soft_start, met on the schematic: 1.9185 ms (at least 1) at ff_cold_high_supply iload=0.01 ramp_us=10 sel18=0; 4 values from 1.9185 to 1.9841
* ff_cold_high_supply, row startup_open_range, met on the schematic: -0.01225 % (at least -2, at most 2) at ff_cold_high_supply iload=0.01 range_open=1 sel18=0

* ff_hot_high_passives iload=0.01 sel18=0: final=1.1969, peak=1.1969, lowest=2.6822e-08, t_supply=6.9167e-05, t_settled=0.0095722, t_rise10=0.0012305, t_rise90=0.0027682, t_ref50=0.00092233, t_ref95=0.0028089, settle_ms=9.503, overshoot_pct=-0.00041775, final_err_pct=-0.25958, vout_min_v=2.6822e-08, vout_dip_pct=0.16046, iin_peak_ma=15.197, rise_ms=1.5377, refss_ramp_ms=1.8865
* ff_hot_high_passives iload=0.01 sel18=1: final=1.7949, peak=1.7949, lowest=2.3794e-08, t_supply=6.9167e-05, t_settled=0.0095759, t_rise10=0.0012433, t_rise90=0.0027766, t_ref50=0.0009222, t_ref95=0.0028087, settle_ms=9.5067, overshoot_pct=-0.00016714, final_err_pct=-0.28572, vout_min_v=2.3794e-08, vout_dip_pct=0.015492, iin_peak_ma=15.298, rise_ms=1.5333, refss_ramp_ms=1.8865
* ff_hot_high_passives iload=0.01 ramp_us=10 sel18=0: final=1.1967, peak=1.1967, lowest=1.9388e-07, t_supply=6.9167e-06, t_settled=0.009525, t_rise10=0.0011908, t_rise90=0.0027295, t_ref50=0.00088468, t_ref95=0.0027702, settle_ms=9.5181, overshoot_pct=0, final_err_pct=-0.27183, vout_min_v=1.9388e-07, vout_dip_pct=0.17394, iin_peak_ma=15.165, rise_ms=1.5387, refss_ramp_ms=1.8855
* ff_hot_high_passives iload=0.01 ramp_us=10 sel18=1: final=1.7946, peak=1.7946, lowest=1.8787e-07, t_supply=6.9167e-06, t_settled=0.009529, t_rise10=0.0012043, t_rise90=0.0027385, t_ref50=0.00088514, t_ref95=0.0027706, settle_ms=9.5221, overshoot_pct=0, final_err_pct=-0.29806, vout_min_v=1.8787e-07, vout_dip_pct=0.020226, iin_peak_ma=15.243, rise_ms=1.5342, refss_ramp_ms=1.8855
* ff_hot_high_passives iload=0.01 ramp_us=10000 sel18=0: final=1.2002, peak=1.2002, lowest=-3.897e-10, t_supply=0.0069167, t_settled=0.013066, t_rise10=0.0026262, t_rise90=0.0060259, t_ref50=0.0040803, t_ref95=0.0060679, settle_ms=6.149, overshoot_pct=0, final_err_pct=0.01525, vout_min_v=-3.897e-10, vout_dip_pct=28.55, iin_peak_ma=15.359, rise_ms=3.3998, refss_ramp_ms=1.9875
* ff_hot_high_passives iload=0.01 ramp_us=10000 sel18=1: final=1.7998, peak=1.7998, lowest=-5.6947e-08, t_supply=0.0069167, t_settled=0.013071, t_rise10=0.0026668, t_rise90=0.0060361, t_ref50=0.0040806, t_ref95=0.0060679, settle_ms=6.154, overshoot_pct=0, final_err_pct=-0.011111, vout_min_v=-5.6947e-08, vout_dip_pct=27.131, iin_peak_ma=15.416, rise_ms=3.3693, refss_ramp_ms=1.9873
* ff_hot_high_passives iload=0.01 range_open=1 sel18=0: final=1.1969, peak=1.1969, lowest=2.6822e-08, t_supply=6.9167e-05, t_settled=0.0095717, t_rise10=0.00123, t_rise90=0.0027677, t_ref50=0.00092181, t_ref95=0.0028084, settle_ms=9.5026, overshoot_pct=-0.00041775, final_err_pct=-0.2595, vout_min_v=2.6822e-08, vout_dip_pct=0.16284, iin_peak_ma=15.008, rise_ms=1.5377, refss_ramp_ms=1.8865
* ff_hot_high_passives, row startup_time, met on the schematic: 9.50674 ms (at most 10) at ff_hot_high_passives iload=0.01 sel18=1; 2 values from 9.503 to 9.5067
* ff_hot_high_passives, row startup_overshoot, met on the schematic: -0.000167144 % (at most 5) at ff_hot_high_passives iload=0.01 sel18=1; 2 values from -0.00041775 to -0.00016714
* ff_hot_high_passives, row startup_final, met on the schematic: -0.285722 % (at least -2, at most 2) at ff_hot_high_passives iload=0.01 sel18=1; 2 values from -0.28572 to -0.25958
* ff_hot_high_passives, row startup_dip, missed on the schematic: 28.5496 % (at most 1) at ff_hot_high_passives iload=0.01 ramp_us=10000 sel18=0; 4 values from 0.020226 to 28.55, 2 outside
* ff_hot_high_passives, row startup_inrush, met on the schematic: 15.4159 mA (at most 40) at ff_hot_high_passives iload=0.01 ramp_us=10000 sel18=1; 4 values from 15.165 to 15.416
* ff_hot_high_passives, row startup_soft_start, met on the schematic: 1.88549 ms (at least 1) at ff_hot_high_passives iload=0.01 ramp_us=10 sel18=1; 4 values from 1.8855 to 1.9875
* ff_hot_high_passives, row startup_open_range, met on the schematic: -0.2595 % (at least -2, at most 2) at ff_hot_high_passives iload=0.01 range_open=1 sel18=0

* ff_hot_low_supply iload=0.01 sel18=0: final=1.2004, peak=1.2004, lowest=5.8019e-09, t_supply=9.96e-05, t_settled=0.0051084, t_rise10=0.0010856, t_rise90=0.0023253, t_ref50=0.00081233, t_ref95=0.0023574, settle_ms=5.0088, overshoot_pct=0, final_err_pct=0.032, vout_min_v=5.8019e-09, vout_dip_pct=0.14085, iin_peak_ma=16.27, rise_ms=1.2397, refss_ramp_ms=1.5451
* ff_hot_low_supply iload=0.01 sel18=1: final=1.7997, peak=1.7997, lowest=1.3765e-08, t_supply=9.96e-05, t_settled=0.0051107, t_rise10=0.0010957, t_rise90=0.0023326, t_ref50=0.00081169, t_ref95=0.0023568, settle_ms=5.0111, overshoot_pct=0, final_err_pct=-0.018833, vout_min_v=1.3765e-08, vout_dip_pct=0.0019308, iin_peak_ma=16.511, rise_ms=1.2369, refss_ramp_ms=1.5451
* ff_hot_low_supply iload=0.01 ramp_us=10 sel18=0: final=1.2004, peak=1.2004, lowest=1.4203e-07, t_supply=9.96e-06, t_settled=0.0050638, t_rise10=0.0010405, t_rise90=0.0022806, t_ref50=0.0007678, t_ref95=0.0023127, settle_ms=5.0538, overshoot_pct=0, final_err_pct=0.031917, vout_min_v=1.4203e-07, vout_dip_pct=0.14841, iin_peak_ma=15.601, rise_ms=1.24, refss_ramp_ms=1.5449
* ff_hot_low_supply iload=0.01 ramp_us=10 sel18=1: final=1.7997, peak=1.7997, lowest=1.3508e-07, t_supply=9.96e-06, t_settled=0.0050671, t_rise10=0.0010505, t_rise90=0.0022877, t_ref50=0.00076702, t_ref95=0.0023119, settle_ms=5.0571, overshoot_pct=0, final_err_pct=-0.018889, vout_min_v=1.3508e-07, vout_dip_pct=3.1686e-05, iin_peak_ma=16.159, rise_ms=1.2372, refss_ramp_ms=1.5449
* ff_hot_low_supply iload=0.01 ramp_us=10000 sel18=0: final=1.2004, peak=1.2004, lowest=-4.8626e-10, t_supply=0.00996, t_settled=0.0087704, t_rise10=0.0036701, t_rise90=0.00701, t_ref50=0.0052647, t_ref95=0.0069895, settle_ms=0, overshoot_pct=0, final_err_pct=0.033167, vout_min_v=-4.8626e-10, vout_dip_pct=3.2262, iin_peak_ma=16.049, rise_ms=3.3399, refss_ramp_ms=1.7249
* ff_hot_low_supply iload=0.01 ramp_us=10000 sel18=1: final=1.7997, peak=1.7997, lowest=2.3112e-09, t_supply=0.00996, t_settled=0.0087383, t_rise10=0.0037158, t_rise90=0.0070831, t_ref50=0.0052639, t_ref95=0.0070006, settle_ms=0, overshoot_pct=0, final_err_pct=-0.017722, vout_min_v=2.3112e-09, vout_dip_pct=3.5646, iin_peak_ma=17.402, rise_ms=3.3673, refss_ramp_ms=1.7368
* ff_hot_low_supply iload=0.01 range_open=1 sel18=0: final=1.2004, peak=1.2004, lowest=5.8019e-09, t_supply=9.96e-05, t_settled=0.0051084, t_rise10=0.0010856, t_rise90=0.0023253, t_ref50=0.00081232, t_ref95=0.0023574, settle_ms=5.0088, overshoot_pct=0, final_err_pct=0.032, vout_min_v=5.8019e-09, vout_dip_pct=0.14118, iin_peak_ma=16.273, rise_ms=1.2397, refss_ramp_ms=1.5451
* ff_hot_low_supply, row startup_time, met on the schematic: 5.01113 ms (at most 10) at ff_hot_low_supply iload=0.01 sel18=1; 2 values from 5.0088 to 5.0111
* ff_hot_low_supply, row startup_overshoot, met on the schematic: 0 % (at most 5) at ff_hot_low_supply iload=0.01 sel18=0; 2 values from 0 to 0
* ff_hot_low_supply, row startup_final, met on the schematic: 0.032 % (at least -2, at most 2) at ff_hot_low_supply iload=0.01 sel18=0; 2 values from -0.018833 to 0.032
* ff_hot_low_supply, row startup_dip, missed on the schematic: 3.5646 % (at most 1) at ff_hot_low_supply iload=0.01 ramp_us=10000 sel18=1; 4 values from 3.1686e-05 to 3.5646, 2 outside
* ff_hot_low_supply, row startup_inrush, met on the schematic: 17.402 mA (at most 40) at ff_hot_low_supply iload=0.01 ramp_us=10000 sel18=1; 4 values from 15.601 to 17.402
* ff_hot_low_supply, row startup_soft_start, met on the schematic: 1.54485 ms (at least 1) at ff_hot_low_supply iload=0.01 ramp_us=10 sel18=0; 4 values from 1.5449 to 1.7368
* ff_hot_low_supply, row startup_open_range, met on the schematic: 0.032 % (at least -2, at most 2) at ff_hot_low_supply iload=0.01 range_open=1 sel18=0

* ss_cold_low_passives iload=0.01 sel18=0: final=1.2004, peak=1.2004, lowest=-9.2816e-07, t_supply=9.96e-05, t_settled=0.0037055, t_rise10=0.0027444, t_rise90=0.003195, t_ref50=0.0017587, t_ref95=0.0032834, settle_ms=3.6059, overshoot_pct=0, final_err_pct=0.032167, vout_min_v=-9.2816e-07, vout_dip_pct=1.6642, iin_peak_ma=24.321, rise_ms=0.45055, refss_ramp_ms=1.5248
* ss_cold_low_passives iload=0.01 sel18=1: final=1.7998, peak=1.7998, lowest=-1.0088e-06, t_supply=9.96e-05, t_settled=0.0037047, t_rise10=0.0027527, t_rise90=0.0031997, t_ref50=0.0017588, t_ref95=0.0032836, settle_ms=3.605, overshoot_pct=0, final_err_pct=-0.0099444, vout_min_v=-1.0089e-06, vout_dip_pct=1.0736, iin_peak_ma=28.702, rise_ms=0.447, refss_ramp_ms=1.5248
* ss_cold_low_passives iload=0.01 ramp_us=10 sel18=0: final=1.2004, peak=1.2004, lowest=-9.2279e-07, t_supply=9.96e-06, t_settled=0.0036506, t_rise10=0.0026895, t_rise90=0.00314, t_ref50=0.0017037, t_ref95=0.0032285, settle_ms=3.6406, overshoot_pct=0, final_err_pct=0.032167, vout_min_v=-9.2279e-07, vout_dip_pct=1.6642, iin_peak_ma=24.364, rise_ms=0.45054, refss_ramp_ms=1.5247
* ss_cold_low_passives iload=0.01 ramp_us=10 sel18=1: final=1.7998, peak=1.7998, lowest=-9.9403e-07, t_supply=9.96e-06, t_settled=0.0036575, t_rise10=0.0026974, t_rise90=0.0031444, t_ref50=0.0017034, t_ref95=0.0032282, settle_ms=3.6475, overshoot_pct=0, final_err_pct=-0.0099444, vout_min_v=-9.9403e-07, vout_dip_pct=1.0741, iin_peak_ma=28.68, rise_ms=0.447, refss_ramp_ms=1.5248
* ss_cold_low_passives iload=0.01 ramp_us=10000 sel18=0: final=1.2004, peak=1.2004, lowest=-6.3831e-07, t_supply=0.00996, t_settled=0.0104, t_rise10=0.0079606, t_rise90=0.0094217, t_ref50=0.0072474, t_ref95=0.0080328, settle_ms=0.43983, overshoot_pct=0, final_err_pct=0.032167, vout_min_v=-6.3831e-07, vout_dip_pct=71.303, iin_peak_ma=34.301, rise_ms=1.4611, refss_ramp_ms=0.78537
* ss_cold_low_passives iload=0.01 ramp_us=10000 sel18=1: final=1.7998, peak=1.7998, lowest=-3.9668e-07, t_supply=0.00996, t_settled=0.010406, t_rise10=0.0079683, t_rise90=0.0094342, t_ref50=0.0072474, t_ref95=0.0080478, settle_ms=0.44638, overshoot_pct=0, final_err_pct=-0.0099444, vout_min_v=-3.9667e-07, vout_dip_pct=59.816, iin_peak_ma=38.3, rise_ms=1.4659, refss_ramp_ms=0.80037
* ss_cold_low_passives iload=0.01 range_open=1 sel18=0: final=1.2004, peak=1.2004, lowest=-9.2815e-07, t_supply=9.96e-05, t_settled=0.0037054, t_rise10=0.0027444, t_rise90=0.003195, t_ref50=0.0017587, t_ref95=0.0032834, settle_ms=3.6058, overshoot_pct=0, final_err_pct=0.032167, vout_min_v=-9.2815e-07, vout_dip_pct=1.6642, iin_peak_ma=24.32, rise_ms=0.45055, refss_ramp_ms=1.5248
* ss_cold_low_passives, row startup_time, met on the schematic: 3.60585 ms (at most 10) at ss_cold_low_passives iload=0.01 sel18=0; 2 values from 3.605 to 3.6059
* ss_cold_low_passives, row startup_overshoot, met on the schematic: 0 % (at most 5) at ss_cold_low_passives iload=0.01 sel18=0; 2 values from 0 to 0
* ss_cold_low_passives, row startup_final, met on the schematic: 0.0321667 % (at least -2, at most 2) at ss_cold_low_passives iload=0.01 sel18=0; 2 values from -0.0099444 to 0.032167
* ss_cold_low_passives, row startup_dip, missed on the schematic: 71.303 % (at most 1) at ss_cold_low_passives iload=0.01 ramp_us=10000 sel18=0; 4 values from 1.0741 to 71.303, 4 outside
* ss_cold_low_passives, row startup_inrush, met on the schematic: 38.2997 mA (at most 40) at ss_cold_low_passives iload=0.01 ramp_us=10000 sel18=1; 4 values from 24.364 to 38.3
* ss_cold_low_passives, row startup_soft_start, missed on the schematic: 0.785371 ms (at least 1) at ss_cold_low_passives iload=0.01 ramp_us=10000 sel18=0; 4 values from 0.78537 to 1.5248, 2 outside
* ss_cold_low_passives, row startup_open_range, met on the schematic: 0.0321667 % (at least -2, at most 2) at ss_cold_low_passives iload=0.01 range_open=1 sel18=0

* ss_hot_low_supply iload=0.01 sel18=0: final=1.2006, peak=1.2006, lowest=1.6039e-08, t_supply=9.96e-05, t_settled=0.0050207, t_rise10=0.0014044, t_rise90=0.0025352, t_ref50=0.00097606, t_ref95=0.0025615, settle_ms=4.9211, overshoot_pct=0, final_err_pct=0.046417, vout_min_v=1.6039e-08, vout_dip_pct=0.18343, iin_peak_ma=16.763, rise_ms=1.1308, refss_ramp_ms=1.5855
* ss_hot_low_supply iload=0.01 sel18=1: final=1.7998, peak=1.7998, lowest=1.0162e-08, t_supply=9.96e-05, t_settled=0.0050245, t_rise10=0.0014153, t_rise90=0.0025431, t_ref50=0.00097618, t_ref95=0.0025617, settle_ms=4.9249, overshoot_pct=0, final_err_pct=-0.012889, vout_min_v=1.0162e-08, vout_dip_pct=0.042106, iin_peak_ma=17.689, rise_ms=1.1278, refss_ramp_ms=1.5855
* ss_hot_low_supply iload=0.01 ramp_us=10 sel18=0: final=1.2006, peak=1.2006, lowest=1.3417e-07, t_supply=9.96e-06, t_settled=0.0049728, t_rise10=0.001356, t_rise90=0.002487, t_ref50=0.00092793, t_ref95=0.0025133, settle_ms=4.9628, overshoot_pct=0, final_err_pct=0.046333, vout_min_v=1.3417e-07, vout_dip_pct=0.16808, iin_peak_ma=16.232, rise_ms=1.131, refss_ramp_ms=1.5854
* ss_hot_low_supply iload=0.01 ramp_us=10 sel18=1: final=1.7998, peak=1.7998, lowest=1.2811e-07, t_supply=9.96e-06, t_settled=0.0049758, t_rise10=0.0013661, t_rise90=0.0024942, t_ref50=0.00092734, t_ref95=0.0025128, settle_ms=4.9658, overshoot_pct=0, final_err_pct=-0.012889, vout_min_v=1.2811e-07, vout_dip_pct=0.040843, iin_peak_ma=16.922, rise_ms=1.128, refss_ramp_ms=1.5854
* ss_hot_low_supply iload=0.01 ramp_us=10000 sel18=0: final=1.2006, peak=1.2006, lowest=2.8211e-10, t_supply=0.00996, t_settled=0.0094107, t_rise10=0.0060121, t_rise90=0.0075293, t_ref50=0.0058643, t_ref95=0.0075571, settle_ms=0, overshoot_pct=0, final_err_pct=0.047, vout_min_v=2.8211e-10, vout_dip_pct=0.96861, iin_peak_ma=18.282, rise_ms=1.5172, refss_ramp_ms=1.6928
* ss_hot_low_supply iload=0.01 ramp_us=10000 sel18=1: final=1.7998, peak=1.7998, lowest=-1.2834e-09, t_supply=0.00996, t_settled=0.0094111, t_rise10=0.0060219, t_rise90=0.0075458, t_ref50=0.0058643, t_ref95=0.0075589, settle_ms=0, overshoot_pct=0, final_err_pct=-0.012278, vout_min_v=-1.2834e-09, vout_dip_pct=0.64468, iin_peak_ma=16.624, rise_ms=1.5239, refss_ramp_ms=1.6946
* ss_hot_low_supply iload=0.01 range_open=1 sel18=0: final=1.2006, peak=1.2006, lowest=1.6039e-08, t_supply=9.96e-05, t_settled=0.0050207, t_rise10=0.0014044, t_rise90=0.0025352, t_ref50=0.00097606, t_ref95=0.0025615, settle_ms=4.9211, overshoot_pct=0, final_err_pct=0.046417, vout_min_v=1.6039e-08, vout_dip_pct=0.18369, iin_peak_ma=16.767, rise_ms=1.1308, refss_ramp_ms=1.5855
* ss_hot_low_supply, row startup_time, met on the schematic: 4.92488 ms (at most 10) at ss_hot_low_supply iload=0.01 sel18=1; 2 values from 4.9211 to 4.9249
* ss_hot_low_supply, row startup_overshoot, met on the schematic: 0 % (at most 5) at ss_hot_low_supply iload=0.01 sel18=0; 2 values from 0 to 0
* ss_hot_low_supply, row startup_final, met on the schematic: 0.0464167 % (at least -2, at most 2) at ss_hot_low_supply iload=0.01 sel18=0; 2 values from -0.012889 to 0.046417
* ss_hot_low_supply, row startup_dip, met on the schematic: 0.968606 % (at most 1) at ss_hot_low_supply iload=0.01 ramp_us=10000 sel18=0; 4 values from 0.040843 to 0.96861
* ss_hot_low_supply, row startup_inrush, met on the schematic: 18.2818 mA (at most 40) at ss_hot_low_supply iload=0.01 ramp_us=10000 sel18=0; 4 values from 16.232 to 18.282
* ss_hot_low_supply, row startup_soft_start, met on the schematic: 1.58541 ms (at least 1) at ss_hot_low_supply iload=0.01 ramp_us=10 sel18=0; 4 values from 1.5854 to 1.6946
* ss_hot_low_supply, row startup_open_range, met on the schematic: 0.0464167 % (at least -2, at most 2) at ss_hot_low_supply iload=0.01 range_open=1 sel18=0

psrr
----

* ff_cold_high_supply iload=0.01 sel18=1 vdd=2.5: ibias_ua=1.5865, psrr_db=47.967, psrr_10hz_db=78.295, psrr_1k_db=60.292, psrr_100k_db=46.825, aux_error_10hz_db=90.945, ea_error_10hz_db=79.237, ea_error_1k_db=52.648
* ff_cold_high_supply iload=0.01 sel18=1: ibias_ua=1.6118, psrr_db=51.843, psrr_10hz_db=83.441, psrr_1k_db=59.054, psrr_100k_db=48.762, aux_error_10hz_db=95.274, ea_error_10hz_db=84.569, ea_error_1k_db=51.194
* ff_cold_high_supply iload=0.01 sel18=1 mismatch: ibias_ua=1.5136..1.6585(sigma 0.0603), psrr_db=51.113..52.273(sigma 0.448), psrr_10hz_db=82.017..84.617(sigma 0.953), psrr_1k_db=58.808..59.26(sigma 0.18), psrr_100k_db=48.19..49.293(sigma 0.402), aux_error_10hz_db=93.972..97.673(sigma 1.34), ea_error_10hz_db=83.544..85.197(sigma 0.548), ea_error_1k_db=50.958..51.379(sigma 0.171)
* ff_cold_high_supply, row psrr, met on the schematic: 47.96744 dB (at least 40) at ff_cold_high_supply iload=0.01 sel18=1 vdd=2.5
* ff_cold_high_supply, row psrr_10hz, met on the schematic: 83.44121 dB (at least 55) at ff_cold_high_supply iload=0.01 sel18=1
* ff_cold_high_supply, row psrr_10hz_low_supply, met on the schematic: 78.29516 dB (at least 55) at ff_cold_high_supply iload=0.01 sel18=1 vdd=2.5
* ff_cold_high_supply, row psrr_1k, met on the schematic: 59.05399 dB (at least 55) at ff_cold_high_supply iload=0.01 sel18=1
* ff_cold_high_supply, row psrr_1k_low_supply, met on the schematic: 60.29217 dB (at least 55) at ff_cold_high_supply iload=0.01 sel18=1 vdd=2.5
* ff_cold_high_supply, row psrr_10hz_mismatch, met on the schematic: 82.01747 dB (at least 55) at ff_cold_high_supply iload=0.01 sel18=1 sample 2; 8 values from 82.017 to 84.617

* ff_hot_high_passives iload=0.01 sel18=1 vdd=2.5: ibias_ua=2.1386, psrr_db=46.539, psrr_10hz_db=72.84, psrr_1k_db=53.565, psrr_100k_db=45.939, aux_error_10hz_db=86.189, ea_error_10hz_db=73.972, ea_error_1k_db=45.05
* ff_hot_high_passives iload=0.01 sel18=1: ibias_ua=2.1629, psrr_db=52.049, psrr_10hz_db=81.466, psrr_1k_db=58.561, psrr_100k_db=48.135, aux_error_10hz_db=91.993, ea_error_10hz_db=82.158, ea_error_1k_db=49.815
* ff_hot_high_passives iload=0.01 sel18=1 mismatch: ibias_ua=2.076..2.2027(sigma 0.0526), psrr_db=51.605..52.325(sigma 0.271), psrr_10hz_db=80.229..82.767(sigma 0.954), psrr_1k_db=58.324..58.69(sigma 0.158), psrr_100k_db=47.88..48.48(sigma 0.206), aux_error_10hz_db=90.181..93.129(sigma 0.931), ea_error_10hz_db=81.432..82.65(sigma 0.478), ea_error_1k_db=49.589..49.956(sigma 0.161)
* ff_hot_high_passives, row psrr, met on the schematic: 46.53942 dB (at least 40) at ff_hot_high_passives iload=0.01 sel18=1 vdd=2.5
* ff_hot_high_passives, row psrr_10hz, met on the schematic: 81.46642 dB (at least 55) at ff_hot_high_passives iload=0.01 sel18=1
* ff_hot_high_passives, row psrr_10hz_low_supply, met on the schematic: 72.84017 dB (at least 55) at ff_hot_high_passives iload=0.01 sel18=1 vdd=2.5
* ff_hot_high_passives, row psrr_1k, met on the schematic: 58.56084 dB (at least 55) at ff_hot_high_passives iload=0.01 sel18=1
* ff_hot_high_passives, row psrr_1k_low_supply, missed on the schematic: 53.56483 dB (at least 55) at ff_hot_high_passives iload=0.01 sel18=1 vdd=2.5
* ff_hot_high_passives, row psrr_10hz_mismatch, met on the schematic: 80.22926 dB (at least 55) at ff_hot_high_passives iload=0.01 sel18=1 sample 4; 8 values from 80.229 to 82.767

* ff_hot_low_supply iload=0.01 sel18=1 vdd=2.5: ibias_ua=2.4277, psrr_db=46.013, psrr_10hz_db=72.064, psrr_1k_db=55.87, psrr_100k_db=46.784, aux_error_10hz_db=85.353, ea_error_10hz_db=73.156, ea_error_1k_db=48.237
* ff_hot_low_supply iload=0.01 sel18=1: ibias_ua=2.4277, psrr_db=46.013, psrr_10hz_db=72.064, psrr_1k_db=55.87, psrr_100k_db=46.784, aux_error_10hz_db=85.353, ea_error_10hz_db=73.156, ea_error_1k_db=48.237
* ff_hot_low_supply iload=0.01 sel18=1 mismatch: ibias_ua=2.3357..2.4706(sigma 0.0564), psrr_db=45.657..46.274(sigma 0.226), psrr_10hz_db=69.207..82.632(sigma 4.33), psrr_1k_db=55.531..56.087(sigma 0.209), psrr_100k_db=46.534..47.035(sigma 0.184), aux_error_10hz_db=75.346..113.67(sigma 11.9), ea_error_10hz_db=72.775..73.355(sigma 0.21), ea_error_1k_db=47.949..48.407(sigma 0.162)
* ff_hot_low_supply, row psrr, met on the schematic: 46.01256 dB (at least 40) at ff_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ff_hot_low_supply, row psrr_10hz, met on the schematic: 72.06369 dB (at least 55) at ff_hot_low_supply iload=0.01 sel18=1
* ff_hot_low_supply, row psrr_10hz_low_supply, met on the schematic: 72.06369 dB (at least 55) at ff_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ff_hot_low_supply, row psrr_1k, met on the schematic: 55.87025 dB (at least 55) at ff_hot_low_supply iload=0.01 sel18=1
* ff_hot_low_supply, row psrr_1k_low_supply, met on the schematic: 55.87025 dB (at least 55) at ff_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ff_hot_low_supply, row psrr_10hz_mismatch, met on the schematic: 69.20691 dB (at least 55) at ff_hot_low_supply iload=0.01 sel18=1 sample 4; 8 values from 69.207 to 82.632

* ss_cold_low_passives iload=0.01 sel18=1 vdd=2.5: ibias_ua=1.8903, psrr_db=47.157, psrr_10hz_db=76.429, psrr_1k_db=63.399, psrr_100k_db=48.091, aux_error_10hz_db=89.889, ea_error_10hz_db=77.569, ea_error_1k_db=57.272
* ss_cold_low_passives iload=0.01 sel18=1: ibias_ua=1.8903, psrr_db=47.157, psrr_10hz_db=76.429, psrr_1k_db=63.399, psrr_100k_db=48.091, aux_error_10hz_db=89.889, ea_error_10hz_db=77.569, ea_error_1k_db=57.272
* ss_cold_low_passives iload=0.01 sel18=1 mismatch: ibias_ua=1.7896..1.942(sigma 0.0641), psrr_db=46.615..47.433(sigma 0.325), psrr_10hz_db=75.566..77.293(sigma 0.623), psrr_1k_db=62.965..63.664(sigma 0.291), psrr_100k_db=47.555..48.516(sigma 0.354), aux_error_10hz_db=88.915..91.705(sigma 1.01), ea_error_10hz_db=77.174..77.957(sigma 0.284), ea_error_1k_db=56.85..57.489(sigma 0.289)
* ss_cold_low_passives, row psrr, met on the schematic: 47.15693 dB (at least 40) at ss_cold_low_passives iload=0.01 sel18=1 vdd=2.5
* ss_cold_low_passives, row psrr_10hz, met on the schematic: 76.42888 dB (at least 55) at ss_cold_low_passives iload=0.01 sel18=1
* ss_cold_low_passives, row psrr_10hz_low_supply, met on the schematic: 76.42888 dB (at least 55) at ss_cold_low_passives iload=0.01 sel18=1 vdd=2.5
* ss_cold_low_passives, row psrr_1k, met on the schematic: 63.39868 dB (at least 55) at ss_cold_low_passives iload=0.01 sel18=1
* ss_cold_low_passives, row psrr_1k_low_supply, met on the schematic: 63.39868 dB (at least 55) at ss_cold_low_passives iload=0.01 sel18=1 vdd=2.5
* ss_cold_low_passives, row psrr_10hz_mismatch, met on the schematic: 75.56591 dB (at least 55) at ss_cold_low_passives iload=0.01 sel18=1 sample 4; 8 values from 75.566 to 77.293

* ss_hot_low_supply iload=0.01 sel18=1 vdd=2.5: ibias_ua=2.4822, psrr_db=45.83, psrr_10hz_db=70.001, psrr_1k_db=56.595, psrr_100k_db=47.148, aux_error_10hz_db=85.621, ea_error_10hz_db=71.6, ea_error_1k_db=49.157
* ss_hot_low_supply iload=0.01 sel18=1: ibias_ua=2.4822, psrr_db=45.83, psrr_10hz_db=70.001, psrr_1k_db=56.595, psrr_100k_db=47.148, aux_error_10hz_db=85.621, ea_error_10hz_db=71.6, ea_error_1k_db=49.157
* ss_hot_low_supply iload=0.01 sel18=1 mismatch: ibias_ua=2.3945..2.5241(sigma 0.0547), psrr_db=45.495..46.048(sigma 0.208), psrr_10hz_db=67.873..75.636(sigma 2.47), psrr_1k_db=56.258..56.755(sigma 0.189), psrr_100k_db=46.892..47.394(sigma 0.184), aux_error_10hz_db=76.526..103.49(sigma 8.54), ea_error_10hz_db=71.264..71.749(sigma 0.196), ea_error_1k_db=48.881..49.326(sigma 0.158)
* ss_hot_low_supply, row psrr, met on the schematic: 45.83011 dB (at least 40) at ss_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ss_hot_low_supply, row psrr_10hz, met on the schematic: 70.00063 dB (at least 55) at ss_hot_low_supply iload=0.01 sel18=1
* ss_hot_low_supply, row psrr_10hz_low_supply, met on the schematic: 70.00063 dB (at least 55) at ss_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ss_hot_low_supply, row psrr_1k, met on the schematic: 56.59464 dB (at least 55) at ss_hot_low_supply iload=0.01 sel18=1
* ss_hot_low_supply, row psrr_1k_low_supply, met on the schematic: 56.59464 dB (at least 55) at ss_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ss_hot_low_supply, row psrr_10hz_mismatch, met on the schematic: 67.87282 dB (at least 55) at ss_hot_low_supply iload=0.01 sel18=1 sample 4; 8 values from 67.873 to 75.636

regulation
----------

* ff_cold_high_supply iload=0.0001 sel18=0 mismatch: vout_err_pct=-0.34664..0.44442(sigma 0.183), ibias_ua=1.5136..1.7378(sigma 0.0626), iin_ua=181.43..191.14(sigma 2.73)
* ff_cold_high_supply iload=0.0001 sel18=1 mismatch: vout_err_pct=-0.29234..0.52175(sigma 0.223), ibias_ua=1.5136..1.7378(sigma 0.0626), iin_ua=184.46..194.22(sigma 2.75)
* ff_cold_high_supply iload=0.02 sel18=0 mismatch: vout_err_pct=-0.34948..0.44156(sigma 0.183), ibias_ua=1.5136..1.7378(sigma 0.0626), iin_ua=20081..20091(sigma 2.74)
* ff_cold_high_supply iload=0.02 sel18=1 mismatch: vout_err_pct=-0.29532..0.51887(sigma 0.223), ibias_ua=1.5136..1.7378(sigma 0.0626), iin_ua=20084..20094(sigma 2.76)
* ff_cold_high_supply iload=0.0001 sel18=0: vout_err_pct=0.010932, ibias_ua=1.6118, iin_ua=185.77
* ff_cold_high_supply iload=0.0001 sel18=1: vout_err_pct=-0.0062591, ibias_ua=1.6118, iin_ua=188.82
* ff_cold_high_supply iload=0.02 sel18=0: vout_err_pct=0.0080115, ibias_ua=1.6117, iin_ua=20086
* ff_cold_high_supply iload=0.02 sel18=1: vout_err_pct=-0.0091898, ibias_ua=1.6117, iin_ua=20089
* ff_cold_high_supply, row regulation_typical, met on the schematic: 0.521751 % (at least -1, at most 1) at ff_cold_high_supply iload=0.0001 sel18=1 sample 3; 64 values from -0.34948 to 0.52175
* ff_cold_high_supply, row regulation, met on the schematic: 0.0109321 % (at least -2, at most 2) at ff_cold_high_supply iload=0.0001 sel18=0; 4 values from -0.0091898 to 0.010932
* ff_cold_high_supply, row regulation_mismatch_corners, met on the schematic: 0.521751 % (at least -2, at most 2) at ff_cold_high_supply iload=0.0001 sel18=1 sample 3; 64 values from -0.34948 to 0.52175

* ff_hot_high_passives iload=0.0001 sel18=0 mismatch: vout_err_pct=-0.36034..0.47916(sigma 0.197), ibias_ua=2.076..2.2751(sigma 0.0551), iin_ua=205.69..214.68(sigma 2.41)
* ff_hot_high_passives iload=0.0001 sel18=1 mismatch: vout_err_pct=-0.29614..0.54691(sigma 0.23), ibias_ua=2.076..2.2751(sigma 0.0551), iin_ua=208.34..217.38(sigma 2.43)
* ff_hot_high_passives iload=0.02 sel18=0 mismatch: vout_err_pct=-0.3673..0.47196(sigma 0.197), ibias_ua=2.076..2.2751(sigma 0.0551), iin_ua=20106..20115(sigma 2.41)
* ff_hot_high_passives iload=0.02 sel18=1 mismatch: vout_err_pct=-0.30345..0.53973(sigma 0.23), ibias_ua=2.076..2.2751(sigma 0.0551), iin_ua=20108..20117(sigma 2.43)
* ff_hot_high_passives iload=0.0001 sel18=0: vout_err_pct=0.022343, ibias_ua=2.1629, iin_ua=209.72
* ff_hot_high_passives iload=0.0001 sel18=1: vout_err_pct=-0.0041151, ibias_ua=2.1629, iin_ua=212.39
* ff_hot_high_passives iload=0.02 sel18=0: vout_err_pct=0.015106, ibias_ua=2.1629, iin_ua=20110
* ff_hot_high_passives iload=0.02 sel18=1: vout_err_pct=-0.011323, ibias_ua=2.1629, iin_ua=20112
* ff_hot_high_passives, row regulation_typical, met on the schematic: 0.546912 % (at least -1, at most 1) at ff_hot_high_passives iload=0.0001 sel18=1 sample 3; 64 values from -0.3673 to 0.54691
* ff_hot_high_passives, row regulation, met on the schematic: 0.0223426 % (at least -2, at most 2) at ff_hot_high_passives iload=0.0001 sel18=0; 4 values from -0.011323 to 0.022343
* ff_hot_high_passives, row regulation_mismatch_corners, met on the schematic: 0.546912 % (at least -2, at most 2) at ff_hot_high_passives iload=0.0001 sel18=1 sample 3; 64 values from -0.3673 to 0.54691

* ff_hot_low_supply iload=0.0001 sel18=0 mismatch: vout_err_pct=-0.33317..0.49014(sigma 0.193), ibias_ua=2.3357..2.5465(sigma 0.0588), iin_ua=218.65..228.17(sigma 2.57)
* ff_hot_low_supply iload=0.0001 sel18=1 mismatch: vout_err_pct=-0.30099..0.53321(sigma 0.228), ibias_ua=2.3357..2.5465(sigma 0.0588), iin_ua=221.66..231.22(sigma 2.59)
* ff_hot_low_supply iload=0.02 sel18=0 mismatch: vout_err_pct=-0.34045..0.48263(sigma 0.193), ibias_ua=2.3357..2.5464(sigma 0.0588), iin_ua=20119..20128(sigma 2.56)
* ff_hot_low_supply iload=0.02 sel18=1 mismatch: vout_err_pct=-0.30873..0.52562(sigma 0.228), ibias_ua=2.3357..2.5464(sigma 0.0588), iin_ua=20122..20131(sigma 2.59)
* ff_hot_low_supply iload=0.0001 sel18=0: vout_err_pct=0.03937, ibias_ua=2.4277, iin_ua=222.91
* ff_hot_low_supply iload=0.0001 sel18=1: vout_err_pct=-0.011504, ibias_ua=2.4277, iin_ua=225.95
* ff_hot_low_supply iload=0.02 sel18=0: vout_err_pct=0.031805, ibias_ua=2.4277, iin_ua=20123
* ff_hot_low_supply iload=0.02 sel18=1: vout_err_pct=-0.019133, ibias_ua=2.4277, iin_ua=20126
* ff_hot_low_supply, row regulation_typical, met on the schematic: 0.533205 % (at least -1, at most 1) at ff_hot_low_supply iload=0.0001 sel18=1 sample 3; 64 values from -0.34045 to 0.53321
* ff_hot_low_supply, row regulation, met on the schematic: 0.0393704 % (at least -2, at most 2) at ff_hot_low_supply iload=0.0001 sel18=0; 4 values from -0.019133 to 0.03937
* ff_hot_low_supply, row regulation_mismatch_corners, met on the schematic: 0.533205 % (at least -2, at most 2) at ff_hot_low_supply iload=0.0001 sel18=1 sample 3; 64 values from -0.34045 to 0.53321

* ss_cold_low_passives iload=0.0001 sel18=0 mismatch: vout_err_pct=-0.30921..0.45718(sigma 0.177), ibias_ua=1.7896..2.0195(sigma 0.0656), iin_ua=195.75..205.5(sigma 2.82)
* ss_cold_low_passives iload=0.0001 sel18=1 mismatch: vout_err_pct=-0.28735..0.50948(sigma 0.219), ibias_ua=1.7896..2.0195(sigma 0.0656), iin_ua=199.53..209.34(sigma 2.84)
* ss_cold_low_passives iload=0.02 sel18=0 mismatch: vout_err_pct=-0.31218..0.45421(sigma 0.177), ibias_ua=1.7896..2.0194(sigma 0.0656), iin_ua=20096..20106(sigma 2.81)
* ss_cold_low_passives iload=0.02 sel18=1 mismatch: vout_err_pct=-0.29055..0.5064(sigma 0.219), ibias_ua=1.7896..2.0194(sigma 0.0656), iin_ua=20100..20109(sigma 2.83)
* ss_cold_low_passives iload=0.0001 sel18=0: vout_err_pct=0.034475, ibias_ua=1.8903, iin_ua=200.15
* ss_cold_low_passives iload=0.0001 sel18=1: vout_err_pct=-0.0075809, ibias_ua=1.8903, iin_ua=203.95
* ss_cold_low_passives iload=0.02 sel18=0: vout_err_pct=0.031442, ibias_ua=1.8903, iin_ua=20100
* ss_cold_low_passives iload=0.02 sel18=1: vout_err_pct=-0.010717, ibias_ua=1.8903, iin_ua=20104
* ss_cold_low_passives, row regulation_typical, met on the schematic: 0.509477 % (at least -1, at most 1) at ss_cold_low_passives iload=0.0001 sel18=1 sample 3; 64 values from -0.31218 to 0.50948
* ss_cold_low_passives, row regulation, met on the schematic: 0.0344746 % (at least -2, at most 2) at ss_cold_low_passives iload=0.0001 sel18=0; 4 values from -0.010717 to 0.034475
* ss_cold_low_passives, row regulation_mismatch_corners, met on the schematic: 0.509477 % (at least -2, at most 2) at ss_cold_low_passives iload=0.0001 sel18=1 sample 3; 64 values from -0.31218 to 0.50948

* ss_hot_low_supply iload=0.0001 sel18=0 mismatch: vout_err_pct=-0.31464..0.50002(sigma 0.191), ibias_ua=2.3945..2.596(sigma 0.0567), iin_ua=221.57..230.6(sigma 2.46)
* ss_hot_low_supply iload=0.0001 sel18=1 mismatch: vout_err_pct=-0.29303..0.53466(sigma 0.226), ibias_ua=2.3945..2.596(sigma 0.0567), iin_ua=224.77..233.85(sigma 2.48)
* ss_hot_low_supply iload=0.02 sel18=0 mismatch: vout_err_pct=-0.3216..0.49288(sigma 0.191), ibias_ua=2.3944..2.5959(sigma 0.0567), iin_ua=20122..20131(sigma 2.47)
* ss_hot_low_supply iload=0.02 sel18=1 mismatch: vout_err_pct=-0.30045..0.52741(sigma 0.226), ibias_ua=2.3944..2.5959(sigma 0.0567), iin_ua=20125..20134(sigma 2.48)
* ss_hot_low_supply iload=0.0001 sel18=0: vout_err_pct=0.052837, ibias_ua=2.4823, iin_ua=225.63
* ss_hot_low_supply iload=0.0001 sel18=1: vout_err_pct=-0.0064305, ibias_ua=2.4823, iin_ua=228.85
* ss_hot_low_supply iload=0.02 sel18=0: vout_err_pct=0.045635, ibias_ua=2.4822, iin_ua=20126
* ss_hot_low_supply iload=0.02 sel18=1: vout_err_pct=-0.013736, ibias_ua=2.4822, iin_ua=20129
* ss_hot_low_supply, row regulation_typical, met on the schematic: 0.534661 % (at least -1, at most 1) at ss_hot_low_supply iload=0.0001 sel18=1 sample 3; 64 values from -0.3216 to 0.53466
* ss_hot_low_supply, row regulation, met on the schematic: 0.0528374 % (at least -2, at most 2) at ss_hot_low_supply iload=0.0001 sel18=0; 4 values from -0.013736 to 0.052837
* ss_hot_low_supply, row regulation_mismatch_corners, met on the schematic: 0.534661 % (at least -2, at most 2) at ss_hot_low_supply iload=0.0001 sel18=1 sample 3; 64 values from -0.3216 to 0.53466
