Crossings
=========

This record is written by ``scripts/crossings_report.tcl`` from the logs of
``make crossings``, which runs single benches on the schematic through
``crossings/cowlrail_crossings.toml``. Every figure and every row verdict
of those runs is listed, failures included. A bench that printed no figure
is listed with the last line of its log.

The logs come from make crossings, schematic: the block benches, noise, supply rejection, holdstep and linestep at commit 86f1237, the loop at four crossings and regulation at two (their other crossings were stopped); brownout, enable, short, lockout and ilim_onset at commit b963d91 (the design of e725093); powerup was stopped at every crossing and is not listed.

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

* ff_cold_high_supply: ibias_ua=1.6122, pm_deg=86.669, ugf_hz=3.265e+05, dc_phase_deg=-4.1695, dc_gain_db=91.679, crossings=1, valley_margin_deg=86.669, valley_hz=3.265e+05
* ff_cold_high_supply, row aux_phase_margin, met on the schematic: 86.6693 deg (at least 45) at ff_cold_high_supply

* ff_hot_high_passives: ibias_ua=2.1633, pm_deg=87.063, ugf_hz=2.4113e+05, dc_phase_deg=-1.9884, dc_gain_db=80.923, crossings=1, valley_margin_deg=19.292, valley_hz=3548.1
* ff_hot_high_passives, row aux_phase_margin, met on the schematic: 87.0627 deg (at least 45) at ff_hot_high_passives

* ff_hot_low_supply: ibias_ua=2.4282, pm_deg=86.731, ugf_hz=2.9574e+05, dc_phase_deg=-1.3217, dc_gain_db=79.241, crossings=1, valley_margin_deg=86.731, valley_hz=2.9574e+05
* ff_hot_low_supply, row aux_phase_margin, met on the schematic: 86.731 deg (at least 45) at ff_hot_low_supply

* ss_cold_low_passives: ibias_ua=1.8906, pm_deg=86.239, ugf_hz=4.1186e+05, dc_phase_deg=-2.5852, dc_gain_db=89.637, crossings=1, valley_margin_deg=86.239, valley_hz=4.1186e+05
* ss_cold_low_passives, row aux_phase_margin, met on the schematic: 86.2391 deg (at least 45) at ss_cold_low_passives

* ss_hot_low_supply: ibias_ua=2.4826, pm_deg=86.721, ugf_hz=2.9812e+05, dc_phase_deg=-1.5071, dc_gain_db=80.595, crossings=1, valley_margin_deg=13.497, valley_hz=4217
* ss_hot_low_supply, row aux_phase_margin, met on the schematic: 86.7207 deg (at least 45) at ss_hot_low_supply

bias_dc
-------

* ff_cold_high_supply: ibsk_ua=0.080363, ibst_ua=0.080363, iself_ua=1.9824, ibea_sweep=1.6053e-06, ibea_sens_pct_per_v=2.3057, ibaux_sens_pct_per_v=2.3057, ibea_end_pct_per_v=1.5977, ibea_match_pct=-6.2294e-05, rangeb_low_v=0.0014997, rangeb_high_v=2, rangeb_open_v=2
* ff_cold_high_supply, row bias_supply_sensitivity_ea, met on the schematic: 2.3057 %/V (at most 5) at ff_cold_high_supply
* ff_cold_high_supply, row bias_supply_sensitivity_aux, met on the schematic: 2.3057 %/V (at most 5) at ff_cold_high_supply
* ff_cold_high_supply, row rangeb_low, met on the schematic: 0.00149971 V (at most 0.1) at ff_cold_high_supply
* ff_cold_high_supply, row rangeb_high, met on the schematic: 1.99999 V (at least 1.9) at ff_cold_high_supply
* ff_cold_high_supply, row bias_own_current, met on the schematic: 1.98243 uA (at most 6) at ff_cold_high_supply

* ff_hot_high_passives: ibsk_ua=0.1116, ibst_ua=0.1116, iself_ua=2.5117, ibea_sweep=2.1563e-06, ibea_sens_pct_per_v=1.7802, ibaux_sens_pct_per_v=1.7802, ibea_end_pct_per_v=1.1623, ibea_match_pct=0.00013913, rangeb_low_v=0.0035999, rangeb_high_v=1.9942, rangeb_open_v=1.9999
* ff_hot_high_passives, row bias_supply_sensitivity_ea, met on the schematic: 1.78022 %/V (at most 5) at ff_hot_high_passives
* ff_hot_high_passives, row bias_supply_sensitivity_aux, met on the schematic: 1.78022 %/V (at most 5) at ff_hot_high_passives
* ff_hot_high_passives, row rangeb_low, met on the schematic: 0.00359988 V (at most 0.1) at ff_hot_high_passives
* ff_hot_high_passives, row rangeb_high, met on the schematic: 1.99421 V (at least 1.9) at ff_hot_high_passives
* ff_hot_high_passives, row bias_own_current, met on the schematic: 2.51174 uA (at most 6) at ff_hot_high_passives

* ff_hot_low_supply: ibsk_ua=0.12653, ibst_ua=0.12653, iself_ua=2.8325, ibea_sweep=2.4474e-06, ibea_sens_pct_per_v=1.8303, ibaux_sens_pct_per_v=1.8303, ibea_end_pct_per_v=1.1501, ibea_match_pct=0.00016344, rangeb_low_v=0.0040895, rangeb_high_v=1.9946, rangeb_open_v=1.9999
* ff_hot_low_supply, row bias_supply_sensitivity_ea, met on the schematic: 1.83034 %/V (at most 5) at ff_hot_low_supply
* ff_hot_low_supply, row bias_supply_sensitivity_aux, met on the schematic: 1.83034 %/V (at most 5) at ff_hot_low_supply
* ff_hot_low_supply, row rangeb_low, met on the schematic: 0.00408952 V (at most 0.1) at ff_hot_low_supply
* ff_hot_low_supply, row rangeb_high, met on the schematic: 1.99458 V (at least 1.9) at ff_hot_low_supply
* ff_hot_low_supply, row bias_own_current, met on the schematic: 2.83247 uA (at most 6) at ff_hot_low_supply

* ss_cold_low_passives: ibsk_ua=0.088351, ibst_ua=0.088351, iself_ua=2.2811, ibea_sweep=1.9115e-06, ibea_sens_pct_per_v=2.7092, ibaux_sens_pct_per_v=2.7092, ibea_end_pct_per_v=1.5889, ibea_match_pct=0.00026157, rangeb_low_v=0.0021282, rangeb_high_v=2, rangeb_open_v=2
* ss_cold_low_passives, row bias_supply_sensitivity_ea, met on the schematic: 2.70923 %/V (at most 5) at ss_cold_low_passives
* ss_cold_low_passives, row bias_supply_sensitivity_aux, met on the schematic: 2.70923 %/V (at most 5) at ss_cold_low_passives
* ss_cold_low_passives, row rangeb_low, met on the schematic: 0.00212815 V (at most 0.1) at ss_cold_low_passives
* ss_cold_low_passives, row rangeb_high, met on the schematic: 2 V (at least 1.9) at ss_cold_low_passives
* ss_cold_low_passives, row bias_own_current, met on the schematic: 2.28111 uA (at most 6) at ss_cold_low_passives

* ss_hot_low_supply: ibsk_ua=0.12304, ibst_ua=0.12304, iself_ua=2.871, ibea_sweep=2.5021e-06, ibea_sens_pct_per_v=2.1891, ibaux_sens_pct_per_v=2.1891, ibea_end_pct_per_v=1.1889, ibea_match_pct=3.9966e-05, rangeb_low_v=0.0048965, rangeb_high_v=1.998, rangeb_open_v=2
* ss_hot_low_supply, row bias_supply_sensitivity_ea, met on the schematic: 2.18906 %/V (at most 5) at ss_hot_low_supply
* ss_hot_low_supply, row bias_supply_sensitivity_aux, met on the schematic: 2.18906 %/V (at most 5) at ss_hot_low_supply
* ss_hot_low_supply, row rangeb_low, met on the schematic: 0.00489654 V (at most 0.1) at ss_hot_low_supply
* ss_hot_low_supply, row rangeb_high, met on the schematic: 1.99803 V (at least 1.9) at ss_hot_low_supply
* ss_hot_low_supply, row bias_own_current, met on the schematic: 2.87105 uA (at most 6) at ss_hot_low_supply

brownout
--------

* ff_cold_high_supply dip_v=1.5 iload=0.01 sel18=0: before=1.2001, dev_max=1.1973, restart_peak=1.2055, iin_min=-0.01164, line_dev_pct=99.774, restart_ms=3.6937, brown_over_pct=0.45708, iin_peak_ma=11.64, vout_dip_pct=0.48092, rise_max_pct=4.1144
* ff_cold_high_supply dip_v=1.5 iload=0.01 sel18=1: before=1.7999, dev_max=1.7871, restart_peak=1.8109, iin_min=-0.011206, line_dev_pct=99.282, restart_ms=3.6893, brown_over_pct=0.60806, iin_peak_ma=11.206, vout_dip_pct=2.9347, rise_max_pct=4.9328
* ff_cold_high_supply dip_v=2.2 iload=0.01 sel18=0: before=1.2001, dev_max=0.002703, restart_peak=1.2028, iin_min=-0.010134, line_dev_pct=0.22525, restart_ms=0, brown_over_pct=0.23175, iin_peak_ma=10.134, vout_dip_pct=0.25266, rise_max_pct=0.002138
* ff_cold_high_supply dip_v=2.2 iload=0.01 sel18=1: before=1.7999, dev_max=0.0039058, restart_peak=1.8033, iin_min=-0.010172, line_dev_pct=0.21699, restart_ms=0, brown_over_pct=0.18556, iin_peak_ma=10.172, vout_dip_pct=0.21593, rise_max_pct=0.0015948
* ff_cold_high_supply, row brownout_dip, missed on the schematic: 2.93468 % (at most 1) at ff_cold_high_supply dip_v=1.5 iload=0.01 sel18=1; 2 values from 0.48092 to 2.9347, 1 outside
* ff_cold_high_supply, row brownout_inrush, met on the schematic: 11.6399 mA (at most 40) at ff_cold_high_supply dip_v=1.5 iload=0.01 sel18=0; 2 values from 11.206 to 11.64
* ff_cold_high_supply, row brownout_overshoot, met on the schematic: 0.608056 % (at most 5) at ff_cold_high_supply dip_v=1.5 iload=0.01 sel18=1; 2 values from 0.45708 to 0.60806
* ff_cold_high_supply, row brownout_restart, met on the schematic: 3.69366 ms (at most 5) at ff_cold_high_supply dip_v=1.5 iload=0.01 sel18=0; 2 values from 3.6893 to 3.6937
* ff_cold_high_supply, row brownout_rise, met on the schematic: 4.93276 % (at most 5) at ff_cold_high_supply dip_v=1.5 iload=0.01 sel18=1; 2 values from 4.1144 to 4.9328
* ff_cold_high_supply, row brownout_line, met on the schematic: 0.225249 % (at most 1) at ff_cold_high_supply dip_v=2.2 iload=0.01 sel18=0; 2 values from 0.21699 to 0.22525

* ff_hot_high_passives dip_v=1.5 iload=0.01 sel18=0: before=1.2003, dev_max=1.1874, restart_peak=1.2047, iin_min=-0.011755, line_dev_pct=98.946, restart_ms=4.6153, brown_over_pct=0.39492, iin_peak_ma=11.755, vout_dip_pct=0.4703, rise_max_pct=1.0353
* ff_hot_high_passives dip_v=1.5 iload=0.01 sel18=1: before=1.8, dev_max=1.7736, restart_peak=1.8101, iin_min=-0.011441, line_dev_pct=98.532, restart_ms=4.6033, brown_over_pct=0.56261, iin_peak_ma=11.441, vout_dip_pct=0.56484, rise_max_pct=1.5002
* ff_hot_high_passives dip_v=2.2 iload=0.01 sel18=0: before=1.2003, dev_max=0.003044, restart_peak=1.2033, iin_min=-0.01014, line_dev_pct=0.25367, restart_ms=0, brown_over_pct=0.27908, iin_peak_ma=10.14, vout_dip_pct=0.27759, rise_max_pct=0.00088693
* ff_hot_high_passives dip_v=2.2 iload=0.01 sel18=1: before=1.8, dev_max=0.0043143, restart_peak=1.8037, iin_min=-0.010216, line_dev_pct=0.23968, restart_ms=0, brown_over_pct=0.20806, iin_peak_ma=10.216, vout_dip_pct=0.2285, rise_max_pct=0.00038909
* ff_hot_high_passives, row brownout_dip, met on the schematic: 0.564842 % (at most 1) at ff_hot_high_passives dip_v=1.5 iload=0.01 sel18=1; 2 values from 0.4703 to 0.56484
* ff_hot_high_passives, row brownout_inrush, met on the schematic: 11.7554 mA (at most 40) at ff_hot_high_passives dip_v=1.5 iload=0.01 sel18=0; 2 values from 11.441 to 11.755
* ff_hot_high_passives, row brownout_overshoot, met on the schematic: 0.562611 % (at most 5) at ff_hot_high_passives dip_v=1.5 iload=0.01 sel18=1; 2 values from 0.39492 to 0.56261
* ff_hot_high_passives, row brownout_restart, met on the schematic: 4.61529 ms (at most 5) at ff_hot_high_passives dip_v=1.5 iload=0.01 sel18=0; 2 values from 4.6033 to 4.6153
* ff_hot_high_passives, row brownout_rise, met on the schematic: 1.50015 % (at most 5) at ff_hot_high_passives dip_v=1.5 iload=0.01 sel18=1; 2 values from 1.0353 to 1.5002
* ff_hot_high_passives, row brownout_line, met on the schematic: 0.253669 % (at most 1) at ff_hot_high_passives dip_v=2.2 iload=0.01 sel18=0; 2 values from 0.23968 to 0.25367

* ff_hot_low_supply dip_v=1.5 iload=0.01 sel18=0: before=1.2002, dev_max=1.1832, restart_peak=1.2052, iin_min=-0.01149, line_dev_pct=98.6, restart_ms=3.7412, brown_over_pct=0.43467, iin_peak_ma=11.49, vout_dip_pct=0.46505, rise_max_pct=1.3788
* ff_hot_low_supply dip_v=1.5 iload=0.01 sel18=1: before=1.7997, dev_max=1.766, restart_peak=1.8104, iin_min=-0.011439, line_dev_pct=98.109, restart_ms=3.7307, brown_over_pct=0.576, iin_peak_ma=11.439, vout_dip_pct=0.58977, rise_max_pct=2.1133
* ff_hot_low_supply dip_v=2.2 iload=0.01 sel18=0: before=1.2002, dev_max=0.0030811, restart_peak=1.2033, iin_min=-0.010153, line_dev_pct=0.25676, restart_ms=0, brown_over_pct=0.27242, iin_peak_ma=10.153, vout_dip_pct=0.28175, rise_max_pct=0.0017301
* ff_hot_low_supply dip_v=2.2 iload=0.01 sel18=1: before=1.7997, dev_max=0.0043283, restart_peak=1.8037, iin_min=-0.010247, line_dev_pct=0.24046, restart_ms=0, brown_over_pct=0.20283, iin_peak_ma=10.247, vout_dip_pct=0.23203, rise_max_pct=0.001053
* ff_hot_low_supply, row brownout_dip, met on the schematic: 0.589774 % (at most 1) at ff_hot_low_supply dip_v=1.5 iload=0.01 sel18=1; 2 values from 0.46505 to 0.58977
* ff_hot_low_supply, row brownout_inrush, met on the schematic: 11.4897 mA (at most 40) at ff_hot_low_supply dip_v=1.5 iload=0.01 sel18=0; 2 values from 11.439 to 11.49
* ff_hot_low_supply, row brownout_overshoot, met on the schematic: 0.576 % (at most 5) at ff_hot_low_supply dip_v=1.5 iload=0.01 sel18=1; 2 values from 0.43467 to 0.576
* ff_hot_low_supply, row brownout_restart, met on the schematic: 3.7412 ms (at most 5) at ff_hot_low_supply dip_v=1.5 iload=0.01 sel18=0; 2 values from 3.7307 to 3.7412
* ff_hot_low_supply, row brownout_rise, met on the schematic: 2.11333 % (at most 5) at ff_hot_low_supply dip_v=1.5 iload=0.01 sel18=1; 2 values from 1.3788 to 2.1133
* ff_hot_low_supply, row brownout_line, met on the schematic: 0.256762 % (at most 1) at ff_hot_low_supply dip_v=2.2 iload=0.01 sel18=0; 2 values from 0.24046 to 0.25676

* ss_cold_low_passives dip_v=1.5 iload=0.01 sel18=0: before=1.2002, dev_max=1.1957, restart_peak=1.2058, iin_min=-0.011112, line_dev_pct=99.645, restart_ms=3.0506, brown_over_pct=0.48392, iin_peak_ma=11.112, vout_dip_pct=1.0577, rise_max_pct=5.8899
* ss_cold_low_passives dip_v=1.5 iload=0.01 sel18=1: before=1.7999, dev_max=1.7788, restart_peak=1.8116, iin_min=-0.011852, line_dev_pct=98.823, restart_ms=3.0482, brown_over_pct=0.64711, iin_peak_ma=11.852, vout_dip_pct=3.9133, rise_max_pct=6.7544
* ss_cold_low_passives dip_v=2.2 iload=0.01 sel18=0: before=1.2002, dev_max=0.0027496, restart_peak=1.2028, iin_min=-0.010131, line_dev_pct=0.22914, restart_ms=0, brown_over_pct=0.23233, iin_peak_ma=10.131, vout_dip_pct=0.25195, rise_max_pct=0.0037202
* ss_cold_low_passives dip_v=2.2 iload=0.01 sel18=1: before=1.7999, dev_max=0.0040363, restart_peak=1.8033, iin_min=-0.010185, line_dev_pct=0.22424, restart_ms=0, brown_over_pct=0.18283, iin_peak_ma=10.185, vout_dip_pct=0.21768, rise_max_pct=0.0029866
* ss_cold_low_passives, row brownout_dip, missed on the schematic: 3.91335 % (at most 1) at ss_cold_low_passives dip_v=1.5 iload=0.01 sel18=1; 2 values from 1.0577 to 3.9133, 2 outside
* ss_cold_low_passives, row brownout_inrush, met on the schematic: 11.852 mA (at most 40) at ss_cold_low_passives dip_v=1.5 iload=0.01 sel18=1; 2 values from 11.112 to 11.852
* ss_cold_low_passives, row brownout_overshoot, met on the schematic: 0.647111 % (at most 5) at ss_cold_low_passives dip_v=1.5 iload=0.01 sel18=1; 2 values from 0.48392 to 0.64711
* ss_cold_low_passives, row brownout_restart, met on the schematic: 3.05062 ms (at most 5) at ss_cold_low_passives dip_v=1.5 iload=0.01 sel18=0; 2 values from 3.0482 to 3.0506
* ss_cold_low_passives, row brownout_rise, missed on the schematic: 6.75443 % (at most 5) at ss_cold_low_passives dip_v=1.5 iload=0.01 sel18=1; 2 values from 5.8899 to 6.7544, 2 outside
* ss_cold_low_passives, row brownout_line, met on the schematic: 0.229136 % (at most 1) at ss_cold_low_passives dip_v=2.2 iload=0.01 sel18=0; 2 values from 0.22424 to 0.22914

* ss_hot_low_supply dip_v=1.5 iload=0.01 sel18=0: before=1.2003, dev_max=1.1887, restart_peak=1.2065, iin_min=-0.011967, line_dev_pct=99.055, restart_ms=3.671, brown_over_pct=0.5385, iin_peak_ma=11.967, vout_dip_pct=0.54921, rise_max_pct=1.8641
* ss_hot_low_supply dip_v=1.5 iload=0.01 sel18=1: before=1.7998, dev_max=1.7756, restart_peak=1.8118, iin_min=-0.012031, line_dev_pct=98.643, restart_ms=3.6645, brown_over_pct=0.65622, iin_peak_ma=12.031, vout_dip_pct=0.87824, rise_max_pct=2.7513
* ss_hot_low_supply dip_v=2.2 iload=0.01 sel18=0: before=1.2003, dev_max=0.0030582, restart_peak=1.2034, iin_min=-0.010156, line_dev_pct=0.25485, restart_ms=0, brown_over_pct=0.28133, iin_peak_ma=10.156, vout_dip_pct=0.28136, rise_max_pct=0.0019661
* ss_hot_low_supply dip_v=2.2 iload=0.01 sel18=1: before=1.7998, dev_max=0.0043634, restart_peak=1.8038, iin_min=-0.010263, line_dev_pct=0.24241, restart_ms=0, brown_over_pct=0.20872, iin_peak_ma=10.263, vout_dip_pct=0.2335, rise_max_pct=0.0012496
* ss_hot_low_supply, row brownout_dip, met on the schematic: 0.878243 % (at most 1) at ss_hot_low_supply dip_v=1.5 iload=0.01 sel18=1; 2 values from 0.54921 to 0.87824
* ss_hot_low_supply, row brownout_inrush, met on the schematic: 12.0309 mA (at most 40) at ss_hot_low_supply dip_v=1.5 iload=0.01 sel18=1; 2 values from 11.967 to 12.031
* ss_hot_low_supply, row brownout_overshoot, met on the schematic: 0.656222 % (at most 5) at ss_hot_low_supply dip_v=1.5 iload=0.01 sel18=1; 2 values from 0.5385 to 0.65622
* ss_hot_low_supply, row brownout_restart, met on the schematic: 3.671 ms (at most 5) at ss_hot_low_supply dip_v=1.5 iload=0.01 sel18=0; 2 values from 3.6645 to 3.671
* ss_hot_low_supply, row brownout_rise, met on the schematic: 2.75134 % (at most 5) at ss_hot_low_supply dip_v=1.5 iload=0.01 sel18=1; 2 values from 1.8641 to 2.7513
* ss_hot_low_supply, row brownout_line, met on the schematic: 0.254847 % (at most 1) at ss_hot_low_supply dip_v=2.2 iload=0.01 sel18=0; 2 values from 0.24241 to 0.25485

ea
--

* ff_cold_high_supply: supply_ua=36.878, ibias_ua=1.6118, ibias_pin_v=0.98765, out_v=2.3224, vout_v=1.7999, offset_mv=-0.076527, dc_gain_db=79.914, pole_hz=0.33087, mid_gain=1.4637, zero_hz=2278, gain_inp_10k=1.5034, gain_inn_10k=1.5361, gain_match_pct=-2.1785, rout_mid_kohm=5.0933, noise_10hz_nv=407.43, noise_white_nv=30.28
* ff_cold_high_supply, row ea_dc_gain, met on the schematic: 79.91448 dB (at least 60) at ff_cold_high_supply
* ff_cold_high_supply, row ea_pole, met on the schematic: 0.3308698 Hz (at most 50) at ff_cold_high_supply
* ff_cold_high_supply, row ea_zero, met on the schematic: 2277.991 Hz (at least 1000, at most 5000) at ff_cold_high_supply
* ff_cold_high_supply, row ea_mid_gain, met on the schematic: 1.463675 (at least 1.2, at most 2) at ff_cold_high_supply
* ff_cold_high_supply, row ea_rout_mid, met on the schematic: 5.09327 kOhm (at most 6) at ff_cold_high_supply
* ff_cold_high_supply, row ea_input_symmetry, met on the schematic: -2.17847 % (at least -10, at most 10) at ff_cold_high_supply
* ff_cold_high_supply, row ea_noise_white, met on the schematic: 30.2799 nV/rtHz (at most 40) at ff_cold_high_supply
* ff_cold_high_supply, row ea_noise_flicker, met on the schematic: 407.43 nV/rtHz (at most 700) at ff_cold_high_supply

* ff_hot_high_passives: supply_ua=49.672, ibias_ua=2.1628, ibias_pin_v=0.86245, out_v=2.5585, vout_v=1.7999, offset_mv=-0.048368, dc_gain_db=76.818, pole_hz=0.30879, mid_gain=1.3275, zero_hz=1638, gain_inp_10k=1.3486, gain_inn_10k=1.3635, gain_match_pct=-1.1101, rout_mid_kohm=5.7116, noise_10hz_nv=538.14, noise_white_nv=44.123
* ff_hot_high_passives, row ea_dc_gain, met on the schematic: 76.81807 dB (at least 60) at ff_hot_high_passives
* ff_hot_high_passives, row ea_pole, met on the schematic: 0.3087897 Hz (at most 50) at ff_hot_high_passives
* ff_hot_high_passives, row ea_zero, met on the schematic: 1637.974 Hz (at least 1000, at most 5000) at ff_hot_high_passives
* ff_hot_high_passives, row ea_mid_gain, met on the schematic: 1.327539 (at least 1.2, at most 2) at ff_hot_high_passives
* ff_hot_high_passives, row ea_rout_mid, met on the schematic: 5.71157 kOhm (at most 6) at ff_hot_high_passives
* ff_hot_high_passives, row ea_input_symmetry, met on the schematic: -1.11007 % (at least -10, at most 10) at ff_hot_high_passives
* ff_hot_high_passives, row ea_noise_white, missed on the schematic: 44.123 nV/rtHz (at most 40) at ff_hot_high_passives
* ff_hot_high_passives, row ea_noise_flicker, met on the schematic: 538.142 nV/rtHz (at most 700) at ff_hot_high_passives

* ff_hot_low_supply: supply_ua=55.566, ibias_ua=2.4276, ibias_pin_v=0.86755, out_v=1.4456, vout_v=1.7997, offset_mv=-0.17329, dc_gain_db=76.491, pole_hz=0.43026, mid_gain=1.4049, zero_hz=2082.5, gain_inp_10k=1.4377, gain_inn_10k=1.4556, gain_match_pct=-1.2408, rout_mid_kohm=5.4367, noise_10hz_nv=523.09, noise_white_nv=41.533
* ff_hot_low_supply, row ea_dc_gain, met on the schematic: 76.49145 dB (at least 60) at ff_hot_low_supply
* ff_hot_low_supply, row ea_pole, met on the schematic: 0.4302576 Hz (at most 50) at ff_hot_low_supply
* ff_hot_low_supply, row ea_zero, met on the schematic: 2082.479 Hz (at least 1000, at most 5000) at ff_hot_low_supply
* ff_hot_low_supply, row ea_mid_gain, met on the schematic: 1.404939 (at least 1.2, at most 2) at ff_hot_low_supply
* ff_hot_low_supply, row ea_rout_mid, met on the schematic: 5.4367 kOhm (at most 6) at ff_hot_low_supply
* ff_hot_low_supply, row ea_input_symmetry, met on the schematic: -1.24084 % (at least -10, at most 10) at ff_hot_low_supply
* ff_hot_low_supply, row ea_noise_white, missed on the schematic: 41.5334 nV/rtHz (at most 40) at ff_hot_low_supply
* ff_hot_low_supply, row ea_noise_flicker, met on the schematic: 523.086 nV/rtHz (at most 700) at ff_hot_low_supply

* ss_cold_low_passives: supply_ua=42.73, ibias_ua=1.8903, ibias_pin_v=1.0294, out_v=1.1195, vout_v=1.7998, offset_mv=-0.11801, dc_gain_db=79.65, pole_hz=0.52207, mid_gain=1.5838, zero_hz=3245, gain_inp_10k=1.6666, gain_inn_10k=1.7161, gain_match_pct=-2.9726, rout_mid_kohm=4.8155, noise_10hz_nv=392.46, noise_white_nv=28.282
* ss_cold_low_passives, row ea_dc_gain, met on the schematic: 79.64964 dB (at least 60) at ss_cold_low_passives
* ss_cold_low_passives, row ea_pole, met on the schematic: 0.5220742 Hz (at most 50) at ss_cold_low_passives
* ss_cold_low_passives, row ea_zero, met on the schematic: 3245.035 Hz (at least 1000, at most 5000) at ss_cold_low_passives
* ss_cold_low_passives, row ea_mid_gain, met on the schematic: 1.583829 (at least 1.2, at most 2) at ss_cold_low_passives
* ss_cold_low_passives, row ea_rout_mid, met on the schematic: 4.81548 kOhm (at most 6) at ss_cold_low_passives
* ss_cold_low_passives, row ea_input_symmetry, met on the schematic: -2.97259 % (at least -10, at most 10) at ss_cold_low_passives
* ss_cold_low_passives, row ea_noise_white, met on the schematic: 28.2819 nV/rtHz (at most 40) at ss_cold_low_passives
* ss_cold_low_passives, row ea_noise_flicker, met on the schematic: 392.464 nV/rtHz (at most 700) at ss_cold_low_passives

* ss_hot_low_supply: supply_ua=56.629, ibias_ua=2.4822, ibias_pin_v=0.90398, out_v=1.351, vout_v=1.7998, offset_mv=-0.12105, dc_gain_db=76.645, pole_hz=0.46298, mid_gain=1.4348, zero_hz=2230.8, gain_inp_10k=1.4728, gain_inn_10k=1.4972, gain_match_pct=-1.6587, rout_mid_kohm=5.4886, noise_10hz_nv=518.7, noise_white_nv=41.256
* ss_hot_low_supply, row ea_dc_gain, met on the schematic: 76.64506 dB (at least 60) at ss_hot_low_supply
* ss_hot_low_supply, row ea_pole, met on the schematic: 0.4629809 Hz (at most 50) at ss_hot_low_supply
* ss_hot_low_supply, row ea_zero, met on the schematic: 2230.765 Hz (at least 1000, at most 5000) at ss_hot_low_supply
* ss_hot_low_supply, row ea_mid_gain, met on the schematic: 1.434844 (at least 1.2, at most 2) at ss_hot_low_supply
* ss_hot_low_supply, row ea_rout_mid, met on the schematic: 5.48856 kOhm (at most 6) at ss_hot_low_supply
* ss_hot_low_supply, row ea_input_symmetry, met on the schematic: -1.65872 % (at least -10, at most 10) at ss_hot_low_supply
* ss_hot_low_supply, row ea_noise_white, missed on the schematic: 41.2556 nV/rtHz (at most 40) at ss_hot_low_supply
* ss_hot_low_supply, row ea_noise_flicker, met on the schematic: 518.697 nV/rtHz (at most 700) at ss_hot_low_supply

enable
------

* ff_cold_high_supply iload=0.01 sel18=0: iin_avg=-1.2156e-09, t_on=0.0087148, iin_on=-0.011006, iin_re=-0.011018, t_re=0.022765, ishdn_ua=0.0012156, en_on_ms=3.7148, en_inrush_ma=11.006, en_dip_pct=0.45184, discharge_ms=0.27964, restart_inrush_ma=11.018, restart_on_ms=3.7051, restart_dip_pct=0.45678
* ff_cold_high_supply iload=0.01 sel18=1: iin_avg=-1.2179e-09, t_on=0.0087095, iin_on=-0.011054, iin_re=-0.011001, t_re=0.02276, ishdn_ua=0.0012179, en_on_ms=3.7095, en_inrush_ma=11.054, en_dip_pct=0.60733, discharge_ms=0.35417, restart_inrush_ma=11.001, restart_on_ms=3.7003, restart_dip_pct=2.2464
* ff_cold_high_supply, row shutdown_current, met on the schematic: 0.00121788 uA (at most 1) at ff_cold_high_supply iload=0.01 sel18=1; 2 values from 0.0012156 to 0.0012179
* ff_cold_high_supply, row enable_on_time, met on the schematic: 3.71479 ms (at most 5) at ff_cold_high_supply iload=0.01 sel18=0; 2 values from 3.7095 to 3.7148
* ff_cold_high_supply, row enable_dip, met on the schematic: 0.607335 % (at most 1) at ff_cold_high_supply iload=0.01 sel18=1; 2 values from 0.45184 to 0.60733
* ff_cold_high_supply, row enable_inrush, met on the schematic: 11.0537 mA (at most 40) at ff_cold_high_supply iload=0.01 sel18=1; 2 values from 11.006 to 11.054
* ff_cold_high_supply, row discharge_time, met on the schematic: 0.354174 ms (at most 5) at ff_cold_high_supply iload=0.01 sel18=1; 2 values from 0.27964 to 0.35417
* ff_cold_high_supply, row enable_restart_dip, missed on the schematic: 2.24635 % (at most 1) at ff_cold_high_supply iload=0.01 sel18=1; 2 values from 0.45678 to 2.2464, 1 outside
* ff_cold_high_supply, row enable_restart_inrush, met on the schematic: 11.0176 mA (at most 40) at ff_cold_high_supply iload=0.01 sel18=0; 2 values from 11.001 to 11.018

* ff_hot_high_passives iload=0.01 sel18=0: iin_avg=-3.5973e-06, t_on=0.00963, iin_on=-0.011339, iin_re=-0.011325, t_re=0.023683, ishdn_ua=3.5973, en_on_ms=4.63, en_inrush_ma=11.339, en_dip_pct=0.44954, discharge_ms=0.51995, restart_inrush_ma=11.325, restart_on_ms=4.6232, restart_dip_pct=0.43562
* ff_hot_high_passives iload=0.01 sel18=1: iin_avg=-3.5973e-06, t_on=0.0096199, iin_on=-0.012886, iin_re=-0.011212, t_re=0.02367, ishdn_ua=3.5973, en_on_ms=4.6199, en_inrush_ma=12.886, en_dip_pct=0.5459, discharge_ms=0.63803, restart_inrush_ma=11.212, restart_on_ms=4.6095, restart_dip_pct=0.53203
* ff_hot_high_passives, row shutdown_current, missed on the schematic: 3.59732 uA (at most 1) at ff_hot_high_passives iload=0.01 sel18=0; 2 values from 3.5973 to 3.5973, 2 outside
* ff_hot_high_passives, row enable_on_time, met on the schematic: 4.63001 ms (at most 5) at ff_hot_high_passives iload=0.01 sel18=0; 2 values from 4.6199 to 4.63
* ff_hot_high_passives, row enable_dip, met on the schematic: 0.545896 % (at most 1) at ff_hot_high_passives iload=0.01 sel18=1; 2 values from 0.44954 to 0.5459
* ff_hot_high_passives, row enable_inrush, met on the schematic: 12.8861 mA (at most 40) at ff_hot_high_passives iload=0.01 sel18=1; 2 values from 11.339 to 12.886
* ff_hot_high_passives, row discharge_time, met on the schematic: 0.63803 ms (at most 5) at ff_hot_high_passives iload=0.01 sel18=1; 2 values from 0.51995 to 0.63803
* ff_hot_high_passives, row enable_restart_dip, met on the schematic: 0.532028 % (at most 1) at ff_hot_high_passives iload=0.01 sel18=1; 2 values from 0.43562 to 0.53203
* ff_hot_high_passives, row enable_restart_inrush, met on the schematic: 11.3254 mA (at most 40) at ff_hot_high_passives iload=0.01 sel18=0; 2 values from 11.212 to 11.325

* ff_hot_low_supply iload=0.01 sel18=0: iin_avg=-1.9779e-06, t_on=0.0087542, iin_on=-0.011483, iin_re=-0.012012, t_re=0.022805, ishdn_ua=1.9779, en_on_ms=3.7542, en_inrush_ma=11.483, en_dip_pct=0.48612, discharge_ms=0.78942, restart_inrush_ma=12.012, restart_on_ms=3.7451, restart_dip_pct=0.90667
* ff_hot_low_supply iload=0.01 sel18=1: iin_avg=-1.9782e-06, t_on=0.0087496, iin_on=-0.011155, iin_re=-0.01117, t_re=0.022796, ishdn_ua=1.9782, en_on_ms=3.7496, en_inrush_ma=11.155, en_dip_pct=0.57026, discharge_ms=1.0155, restart_inrush_ma=11.17, restart_on_ms=3.7361, restart_dip_pct=3.3838
* ff_hot_low_supply, row shutdown_current, missed on the schematic: 1.9782 uA (at most 1) at ff_hot_low_supply iload=0.01 sel18=1; 2 values from 1.9779 to 1.9782, 2 outside
* ff_hot_low_supply, row enable_on_time, met on the schematic: 3.7542 ms (at most 5) at ff_hot_low_supply iload=0.01 sel18=0; 2 values from 3.7496 to 3.7542
* ff_hot_low_supply, row enable_dip, met on the schematic: 0.570259 % (at most 1) at ff_hot_low_supply iload=0.01 sel18=1; 2 values from 0.48612 to 0.57026
* ff_hot_low_supply, row enable_inrush, met on the schematic: 11.4829 mA (at most 40) at ff_hot_low_supply iload=0.01 sel18=0; 2 values from 11.155 to 11.483
* ff_hot_low_supply, row discharge_time, met on the schematic: 1.01554 ms (at most 5) at ff_hot_low_supply iload=0.01 sel18=1; 2 values from 0.78942 to 1.0155
* ff_hot_low_supply, row enable_restart_dip, missed on the schematic: 3.38384 % (at most 1) at ff_hot_low_supply iload=0.01 sel18=1; 2 values from 0.90667 to 3.3838, 1 outside
* ff_hot_low_supply, row enable_restart_inrush, met on the schematic: 12.0124 mA (at most 40) at ff_hot_low_supply iload=0.01 sel18=0; 2 values from 11.17 to 12.012

* ss_cold_low_passives iload=0.01 sel18=0: iin_avg=-4.7314e-10, t_on=0.0080618, iin_on=-0.010789, iin_re=-0.010868, t_re=0.022112, ishdn_ua=0.00047314, en_on_ms=3.0618, en_inrush_ma=10.789, en_dip_pct=0.57109, discharge_ms=0.46645, restart_inrush_ma=10.868, restart_on_ms=3.0519, restart_dip_pct=1.62
* ss_cold_low_passives iload=0.01 sel18=1: iin_avg=-4.734e-10, t_on=0.0080586, iin_on=-0.010862, iin_re=-0.010855, t_re=0.02211, ishdn_ua=0.0004734, en_on_ms=3.0586, en_inrush_ma=10.862, en_dip_pct=1.1182, discharge_ms=0.62393, restart_inrush_ma=10.855, restart_on_ms=3.0504, restart_dip_pct=4.7775
* ss_cold_low_passives, row shutdown_current, met on the schematic: 0.000473396 uA (at most 1) at ss_cold_low_passives iload=0.01 sel18=1; 2 values from 0.00047314 to 0.0004734
* ss_cold_low_passives, row enable_on_time, met on the schematic: 3.06183 ms (at most 5) at ss_cold_low_passives iload=0.01 sel18=0; 2 values from 3.0586 to 3.0618
* ss_cold_low_passives, row enable_dip, missed on the schematic: 1.11825 % (at most 1) at ss_cold_low_passives iload=0.01 sel18=1; 2 values from 0.57109 to 1.1182, 1 outside
* ss_cold_low_passives, row enable_inrush, met on the schematic: 10.8622 mA (at most 40) at ss_cold_low_passives iload=0.01 sel18=1; 2 values from 10.789 to 10.862
* ss_cold_low_passives, row discharge_time, met on the schematic: 0.623934 ms (at most 5) at ss_cold_low_passives iload=0.01 sel18=1; 2 values from 0.46645 to 0.62393
* ss_cold_low_passives, row enable_restart_dip, missed on the schematic: 4.77752 % (at most 1) at ss_cold_low_passives iload=0.01 sel18=1; 2 values from 1.62 to 4.7775, 2 outside
* ss_cold_low_passives, row enable_restart_inrush, met on the schematic: 10.8676 mA (at most 40) at ss_cold_low_passives iload=0.01 sel18=0; 2 values from 10.855 to 10.868

* ss_hot_low_supply iload=0.01 sel18=0: iin_avg=-2.1789e-07, t_on=0.0086774, iin_on=-0.011705, iin_re=-0.011554, t_re=0.022728, ishdn_ua=0.21788, en_on_ms=3.6774, en_inrush_ma=11.705, en_dip_pct=0.58963, discharge_ms=0.85165, restart_inrush_ma=11.554, restart_on_ms=3.6675, restart_dip_pct=1.2456
* ss_hot_low_supply iload=0.01 sel18=1: iin_avg=-2.1791e-07, t_on=0.0086734, iin_on=-0.011429, iin_re=-0.011351, t_re=0.022722, ishdn_ua=0.21791, en_on_ms=3.6734, en_inrush_ma=11.429, en_dip_pct=0.66917, discharge_ms=1.1006, restart_inrush_ma=11.351, restart_on_ms=3.6624, restart_dip_pct=3.8304
* ss_hot_low_supply, row shutdown_current, met on the schematic: 0.217911 uA (at most 1) at ss_hot_low_supply iload=0.01 sel18=1; 2 values from 0.21788 to 0.21791
* ss_hot_low_supply, row enable_on_time, met on the schematic: 3.6774 ms (at most 5) at ss_hot_low_supply iload=0.01 sel18=0; 2 values from 3.6734 to 3.6774
* ss_hot_low_supply, row enable_dip, met on the schematic: 0.669171 % (at most 1) at ss_hot_low_supply iload=0.01 sel18=1; 2 values from 0.58963 to 0.66917
* ss_hot_low_supply, row enable_inrush, met on the schematic: 11.7052 mA (at most 40) at ss_hot_low_supply iload=0.01 sel18=0; 2 values from 11.429 to 11.705
* ss_hot_low_supply, row discharge_time, met on the schematic: 1.10065 ms (at most 5) at ss_hot_low_supply iload=0.01 sel18=1; 2 values from 0.85165 to 1.1006
* ss_hot_low_supply, row enable_restart_dip, missed on the schematic: 3.83035 % (at most 1) at ss_hot_low_supply iload=0.01 sel18=1; 2 values from 1.2456 to 3.8304, 2 outside
* ss_hot_low_supply, row enable_restart_inrush, met on the schematic: 11.5539 mA (at most 40) at ss_hot_low_supply iload=0.01 sel18=0; 2 values from 11.351 to 11.554

fbnet_noise
-----------

* ff_cold_high_supply: ibias_ua=1.6122, resistors_uvrms=22.4, switch_uvrms=2.2786e-05, total_uvrms=44.81
* ff_cold_high_supply, row fbnet_switch_noise, met on the schematic: 2.2786e-05 uVrms (at most 1) at ff_cold_high_supply

* ff_hot_high_passives: ibias_ua=2.1633, resistors_uvrms=28.051, switch_uvrms=2.7914e-05, total_uvrms=59.242
* ff_hot_high_passives, row fbnet_switch_noise, met on the schematic: 2.7914e-05 uVrms (at most 1) at ff_hot_high_passives

* ff_hot_low_supply: ibias_ua=2.4282, resistors_uvrms=29.367, switch_uvrms=3.0716e-05, total_uvrms=58.356
* ff_hot_low_supply, row fbnet_switch_noise, met on the schematic: 3.0716e-05 uVrms (at most 1) at ff_hot_low_supply

* ss_cold_low_passives: ibias_ua=1.8906, resistors_uvrms=23.272, switch_uvrms=3.3584e-05, total_uvrms=43.443
* ss_cold_low_passives, row fbnet_switch_noise, met on the schematic: 3.3584e-05 uVrms (at most 1) at ss_cold_low_passives

* ss_hot_low_supply: ibias_ua=2.4826, resistors_uvrms=29.277, switch_uvrms=4.1812e-05, total_uvrms=57.555
* ss_hot_low_supply, row fbnet_switch_noise, met on the schematic: 4.1812e-05 uVrms (at most 1) at ss_hot_low_supply

holdstep
--------

* ff_cold_high_supply sel18=0: t_step=0.004151, before=1.1993, droop_low=1.1698, droop_pct=2.4551, step_ms=4.151
* ff_cold_high_supply sel18=1: t_step=0.0041512, before=1.8106, droop_low=1.7756, droop_pct=1.9443, step_ms=4.1512
* ff_cold_high_supply, row holdstep_droop, met on the schematic: 2.45508 % (at most 5) at ff_cold_high_supply sel18=0; 2 values from 1.9443 to 2.4551

* ff_hot_high_passives sel18=0: t_step=0.005031, before=1.2096, droop_low=1.1547, droop_pct=4.5724, step_ms=5.031
* ff_hot_high_passives sel18=1: t_step=0.0050293, before=1.8247, droop_low=1.7546, droop_pct=3.8951, step_ms=5.0293
* ff_hot_high_passives, row holdstep_droop, met on the schematic: 4.57242 % (at most 5) at ff_hot_high_passives sel18=0; 2 values from 3.8951 to 4.5724

* ff_hot_low_supply sel18=0: t_step=0.0042175, before=1.2002, droop_low=1.1493, droop_pct=4.2415, step_ms=4.2175
* ff_hot_low_supply sel18=1: t_step=0.004217, before=1.8137, droop_low=1.7386, droop_pct=4.1707, step_ms=4.217
* ff_hot_low_supply, row holdstep_droop, met on the schematic: 4.2415 % (at most 5) at ff_hot_low_supply sel18=0; 2 values from 4.1707 to 4.2415

* ss_cold_low_passives sel18=0: t_step=0.0035486, before=1.198, droop_low=1.1612, droop_pct=3.0691, step_ms=3.5486
* ss_cold_low_passives sel18=1: t_step=0.0035487, before=1.8055, droop_low=1.7572, droop_pct=2.6873, step_ms=3.5487
* ss_cold_low_passives, row holdstep_droop, met on the schematic: 3.06908 % (at most 5) at ss_cold_low_passives sel18=0; 2 values from 2.6873 to 3.0691

* ss_hot_low_supply sel18=0: t_step=0.0041443, before=1.2039, droop_low=1.1488, droop_pct=4.593, step_ms=4.1443
* ss_hot_low_supply sel18=1: t_step=0.0041435, before=1.8177, droop_low=1.736, droop_pct=4.5409, step_ms=4.1435
* ss_hot_low_supply, row holdstep_droop, met on the schematic: 4.593 % (at most 5) at ss_hot_low_supply sel18=0; 2 values from 4.5409 to 4.593

ilim_onset
----------

* ff_cold_high_supply sel18=0 vdd=2.5: unloaded=1.2002, t10=0.0016036, t20=0.0021067, ilim_onset=0.036608, vout_20=1.192, ilim_flag=0.036599, limit_20=4.4253e-09, ipull_flag=7.2619e-06, ipull_20=1.8944e-17, ilim_onset_ma=36.608, ilim_flag_ma=36.599, droop_20_pct=0.67983, limit_20ma_frac=4.4253e-09, ipull_flag_ua=7.2618, ipull_20ma_na=1.8944e-08
* ff_cold_high_supply sel18=1 vdd=2.5: unloaded=1.7994, t10=0.0016038, t20=0.0021072, ilim_onset=0.034441, vout_20=1.7872, ilim_flag=0.034416, limit_20=4.389e-09, ipull_flag=7.4862e-06, ipull_20=1.9118e-17, ilim_onset_ma=34.441, ilim_flag_ma=34.416, droop_20_pct=0.68127, limit_20ma_frac=4.389e-09, ipull_flag_ua=7.4862, ipull_20ma_na=1.9118e-08
* ff_cold_high_supply, row ilim_onset, met on the schematic: 34.4408 mA (at least 25) at ff_cold_high_supply sel18=1 vdd=2.5; 2 values from 34.441 to 36.608

* ff_hot_high_passives sel18=0 vdd=2.5: unloaded=1.1974, t10=0.0016086, t20=0.0021155, ilim_onset=0.023246, vout_20=1.1817, ilim_flag=0.022768, limit_20=1.5055e-08, ipull_flag=5.43e-06, ipull_20=1.3027e-08, ilim_onset_ma=23.246, ilim_flag_ma=22.768, droop_20_pct=1.3122, limit_20ma_frac=1.5055e-08, ipull_flag_ua=5.43, ipull_20ma_na=13.027
* ff_hot_high_passives sel18=1 vdd=2.5: unloaded=1.7998, t10=0.0016095, t20=0.0021171, ilim_onset=0.021502, vout_20=1.7697, ilim_flag=0.021447, limit_20=1.5096e-08, ipull_flag=5.5784e-06, ipull_20=2.2354e-07, ilim_onset_ma=21.502, ilim_flag_ma=21.447, droop_20_pct=1.6747, limit_20ma_frac=1.5096e-08, ipull_flag_ua=5.5784, ipull_20ma_na=223.54
* ff_hot_high_passives, row ilim_onset, missed on the schematic: 21.5017 mA (at least 25) at ff_hot_high_passives sel18=1 vdd=2.5; 2 values from 21.502 to 23.246, 2 outside

* ff_hot_low_supply sel18=0 vdd=2.5: unloaded=1.1991, t10=0.001606, t20=0.0021108, ilim_onset=0.02689, vout_20=1.1871, ilim_flag=0.02638, limit_20=1.4561e-08, ipull_flag=6.5032e-06, ipull_20=6.3337e-10, ilim_onset_ma=26.89, ilim_flag_ma=26.38, droop_20_pct=1.0016, limit_20ma_frac=1.4561e-08, ipull_flag_ua=6.5032, ipull_20ma_na=0.63337
* ff_hot_low_supply sel18=1 vdd=2.5: unloaded=1.794, t10=0.0016064, t20=0.0021117, ilim_onset=0.025223, vout_20=1.7792, ilim_flag=0.024753, limit_20=2.7141e-08, ipull_flag=6.4778e-06, ipull_20=1.5721e-09, ilim_onset_ma=25.223, ilim_flag_ma=24.753, droop_20_pct=0.82786, limit_20ma_frac=2.7141e-08, ipull_flag_ua=6.4778, ipull_20ma_na=1.5721
* ff_hot_low_supply, row ilim_onset, met on the schematic: 25.2229 mA (at least 25) at ff_hot_low_supply sel18=1 vdd=2.5; 2 values from 25.223 to 26.89

* ss_cold_low_passives sel18=0 vdd=2.5: the measure ilim_onset, ilim_flag, ipull_flag found nothing, and other figures rest on it; see build/signoff/cowlrail_crossings.sim.ilim_onset/spec/ilim_onset/ss_cold_low_passives_sel18_0_vdd_2.5/run.log
* ss_cold_low_passives sel18=1 vdd=2.5: the measure ilim_onset, ilim_flag, ipull_flag found nothing, and other figures rest on it; see build/signoff/cowlrail_crossings.sim.ilim_onset/spec/ilim_onset/ss_cold_low_passives_sel18_1_vdd_2.5/run.log
* ss_cold_low_passives, row ilim_onset, not measured: 2 of 2 runs gave no value: at ss_cold_low_passives sel18=0 vdd=2.5, the measure ilim_onset, ilim_flag, ipull_flag found nothing, and other figures rest on it; see build/signoff/cowlrail_crossings.sim.ilim_onset/spec/ilim_onset/ss_cold_low_passives_sel18_0_vdd_2.5/run.log

* ss_hot_low_supply sel18=0 vdd=2.5: unloaded=1.1998, t10=0.0016055, t20=0.00211, ilim_onset=0.031133, vout_20=1.1881, ilim_flag=0.030415, limit_20=1.223e-08, ipull_flag=8.2802e-06, ipull_20=4.2223e-11, ilim_onset_ma=31.133, ilim_flag_ma=30.415, droop_20_pct=0.97182, limit_20ma_frac=1.223e-08, ipull_flag_ua=8.2802, ipull_20ma_na=0.042223
* ss_hot_low_supply sel18=1 vdd=2.5: unloaded=1.794, t10=0.0016059, t20=0.0021109, ilim_onset=0.029201, vout_20=1.7806, ilim_flag=0.028543, limit_20=1.1811e-08, ipull_flag=8.275e-06, ipull_20=5.4695e-11, ilim_onset_ma=29.201, ilim_flag_ma=28.543, droop_20_pct=0.74955, limit_20ma_frac=1.1811e-08, ipull_flag_ua=8.275, ipull_20ma_na=0.054696
* ss_hot_low_supply, row ilim_onset, met on the schematic: 29.201 mA (at least 25) at ss_hot_low_supply sel18=1 vdd=2.5; 2 values from 29.201 to 31.133

linestep
--------

* ff_cold_high_supply edge_us=10 iload=0.01 sel18=0: before=1.2002, dev_max=0.0026745, start_state_max=4.9813e-06..4.9813e-06, line_dev_pct=0.22287
* ff_cold_high_supply edge_us=10 iload=0.01 sel18=1: before=1.7998, dev_max=0.0032219, start_state_max=4.9775e-06..4.9775e-06, line_dev_pct=0.17899
* ff_cold_high_supply edge_us=100 iload=0.01 sel18=0: before=1.2002, dev_max=0.00088441, start_state_max=6.1566e-07..6.1566e-07, line_dev_pct=0.073701
* ff_cold_high_supply edge_us=100 iload=0.01 sel18=1: before=1.7998, dev_max=0.00099101, start_state_max=3.2894e-06..3.2895e-06, line_dev_pct=0.055056
* ff_cold_high_supply, row line_step_deviation, met on the schematic: 0.222875 % (at most 1) at ff_cold_high_supply edge_us=10 iload=0.01 sel18=0; 4 values from 0.055056 to 0.22287
* ff_cold_high_supply, row line_step_start_state, met on the schematic: 4.981332e-06 (at most 0.1) at ff_cold_high_supply edge_us=10 iload=0.01 sel18=0; 8 values from 6.1566e-07 to 4.9813e-06

* ff_hot_high_passives edge_us=10 iload=0.01 sel18=0: before=1.2005, dev_max=0.0029623, start_state_max=8.8479e-06..8.8479e-06, line_dev_pct=0.24686
* ff_hot_high_passives edge_us=10 iload=0.01 sel18=1: before=1.7999, dev_max=0.0036379, start_state_max=1.0612e-05..1.0612e-05, line_dev_pct=0.20211
* ff_hot_high_passives edge_us=100 iload=0.01 sel18=0: before=1.2005, dev_max=0.0010035, start_state_max=1.0225e-06..1.0225e-06, line_dev_pct=0.083627
* ff_hot_high_passives edge_us=100 iload=0.01 sel18=1: before=1.7999, dev_max=0.0020683, start_state_max=2.2685e-06..2.2685e-06, line_dev_pct=0.1149
* ff_hot_high_passives, row line_step_deviation, met on the schematic: 0.24686 % (at most 1) at ff_hot_high_passives edge_us=10 iload=0.01 sel18=0; 4 values from 0.083627 to 0.24686
* ff_hot_high_passives, row line_step_start_state, met on the schematic: 1.06122e-05 (at most 0.1) at ff_hot_high_passives edge_us=10 iload=0.01 sel18=1; 8 values from 1.0225e-06 to 1.0612e-05

* ff_hot_low_supply edge_us=10 iload=0.01 sel18=0: before=1.2004, dev_max=0.0027974, start_state_max=0.00055931..0.00055931, line_dev_pct=0.23312
* ff_hot_low_supply edge_us=10 iload=0.01 sel18=1: before=1.7996, dev_max=0.0034095, start_state_max=8.8691e-06..8.8692e-06, line_dev_pct=0.18942
* ff_hot_low_supply edge_us=100 iload=0.01 sel18=0: before=1.2004, dev_max=0.00088118, start_state_max=0.00055931..0.00055931, line_dev_pct=0.073431
* ff_hot_low_supply edge_us=100 iload=0.01 sel18=1: before=1.7996, dev_max=0.0014859, start_state_max=1.0423e-06..1.0423e-06, line_dev_pct=0.082552
* ff_hot_low_supply, row line_step_deviation, met on the schematic: 0.233116 % (at most 1) at ff_hot_low_supply edge_us=10 iload=0.01 sel18=0; 4 values from 0.073431 to 0.23312
* ff_hot_low_supply, row line_step_start_state, met on the schematic: 0.0005593114 (at most 0.1) at ff_hot_low_supply edge_us=10 iload=0.01 sel18=0; 8 values from 1.0423e-06 to 0.00055931

* ss_cold_low_passives edge_us=10 iload=0.01 sel18=0: before=1.2004, dev_max=0.002688, start_state_max=5.7438e-06..5.7439e-06, line_dev_pct=0.224
* ss_cold_low_passives edge_us=10 iload=0.01 sel18=1: before=1.7998, dev_max=0.0032572, start_state_max=5.788e-06..5.788e-06, line_dev_pct=0.18096
* ss_cold_low_passives edge_us=100 iload=0.01 sel18=0: before=1.2004, dev_max=0.00099271, start_state_max=6.8826e-07..6.8826e-07, line_dev_pct=0.082726
* ss_cold_low_passives edge_us=100 iload=0.01 sel18=1: before=1.7998, dev_max=0.00098879, start_state_max=6.8915e-07..6.8915e-07, line_dev_pct=0.054933
* ss_cold_low_passives, row line_step_deviation, met on the schematic: 0.223997 % (at most 1) at ss_cold_low_passives edge_us=10 iload=0.01 sel18=0; 4 values from 0.054933 to 0.224
* ss_cold_low_passives, row line_step_start_state, met on the schematic: 5.788034e-06 (at most 0.1) at ss_cold_low_passives edge_us=10 iload=0.01 sel18=1; 8 values from 6.8826e-07 to 5.788e-06

* ss_hot_low_supply edge_us=10 iload=0.01 sel18=0: before=1.2005, dev_max=0.0027912, start_state_max=1.0149e-05..1.0149e-05, line_dev_pct=0.2326
* ss_hot_low_supply edge_us=10 iload=0.01 sel18=1: before=1.7997, dev_max=0.0033716, start_state_max=0.00010556..0.00010556, line_dev_pct=0.18731
* ss_hot_low_supply edge_us=100 iload=0.01 sel18=0: before=1.2005, dev_max=0.00093119, start_state_max=1.6113e-06..1.6113e-06, line_dev_pct=0.077599
* ss_hot_low_supply edge_us=100 iload=0.01 sel18=1: before=1.7997, dev_max=0.0014446, start_state_max=0.00010556..0.00010556, line_dev_pct=0.080256
* ss_hot_low_supply, row line_step_deviation, met on the schematic: 0.232603 % (at most 1) at ss_hot_low_supply edge_us=10 iload=0.01 sel18=0; 4 values from 0.077599 to 0.2326
* ss_hot_low_supply, row line_step_start_state, met on the schematic: 0.0001055574 (at most 0.1) at ss_hot_low_supply edge_us=10 iload=0.01 sel18=1; 8 values from 1.6113e-06 to 0.00010556

lockout
-------

* ff_cold_high_supply iload=0.01 sel18=0: t_supply=0.0014, t_on=0.0021713, t_off=0.0094095, uvlo_rise_v=2.1713..2.1713, uvlo_fall_v=1.8905..1.8905, vout_peak=1.2052, uvlo_hyst_mv=280.8, vout_over_pct=0.4345
* ff_cold_high_supply iload=0.01 sel18=1: t_supply=0.0014, t_on=0.002172, t_off=0.00941, uvlo_rise_v=2.172..2.172, uvlo_fall_v=1.89..1.89, vout_peak=1.8105, uvlo_hyst_mv=282.06, vout_over_pct=0.58467
* ff_cold_high_supply, row uvlo_rise, met on the schematic: 2.17202 V (at most 2.35) at ff_cold_high_supply iload=0.01 sel18=1; 4 values from 2.1713 to 2.172
* ff_cold_high_supply, row uvlo_fall, met on the schematic: 1.890462 V (at least 1.7, at most 2) at ff_cold_high_supply iload=0.01 sel18=0; 4 values from 1.89 to 1.8905
* ff_cold_high_supply, row uvlo_hysteresis, met on the schematic: 280.797 mV (at least 100) at ff_cold_high_supply iload=0.01 sel18=0; 2 values from 280.8 to 282.06
* ff_cold_high_supply, row uvlo_overshoot, met on the schematic: 0.584667 % (at most 5) at ff_cold_high_supply iload=0.01 sel18=1; 2 values from 0.4345 to 0.58467

* ff_hot_high_passives iload=0.01 sel18=0: t_supply=0.0014, t_on=0.0021841, t_off=0.0094021, uvlo_rise_v=2.1841..2.1841, uvlo_fall_v=1.8979..1.8979, vout_peak=1.2027, uvlo_hyst_mv=286.24, vout_over_pct=0.22808
* ff_hot_high_passives iload=0.01 sel18=1: t_supply=0.0014, t_on=0.0021827, t_off=0.0094022, uvlo_rise_v=2.1827..2.1827, uvlo_fall_v=1.8978, vout_peak=1.8096, uvlo_hyst_mv=284.86, vout_over_pct=0.53322
* ff_hot_high_passives, row uvlo_rise, met on the schematic: 2.1841 V (at most 2.35) at ff_hot_high_passives iload=0.01 sel18=0; 4 values from 2.1827 to 2.1841
* ff_hot_high_passives, row uvlo_fall, met on the schematic: 1.897862 V (at least 1.7, at most 2) at ff_hot_high_passives iload=0.01 sel18=0; 3 values from 1.8978 to 1.8979
* ff_hot_high_passives, row uvlo_hysteresis, met on the schematic: 284.859 mV (at least 100) at ff_hot_high_passives iload=0.01 sel18=1; 2 values from 284.86 to 286.24
* ff_hot_high_passives, row uvlo_overshoot, met on the schematic: 0.533222 % (at most 5) at ff_hot_high_passives iload=0.01 sel18=1; 2 values from 0.22808 to 0.53322

* ff_hot_low_supply iload=0.01 sel18=0: t_supply=0.0014, t_on=0.0021835, t_off=0.0094012, uvlo_rise_v=2.1835..2.1835, uvlo_fall_v=1.8988..1.8988, vout_peak=1.2041, uvlo_hyst_mv=284.7, vout_over_pct=0.34558
* ff_hot_low_supply iload=0.01 sel18=1: t_supply=0.0014, t_on=0.0021766, t_off=0.0094009, uvlo_rise_v=2.1766..2.1766, uvlo_fall_v=1.8991, vout_peak=1.8107, uvlo_hyst_mv=277.52, vout_over_pct=0.5965
* ff_hot_low_supply, row uvlo_rise, met on the schematic: 2.18349 V (at most 2.35) at ff_hot_low_supply iload=0.01 sel18=0; 4 values from 2.1766 to 2.1835
* ff_hot_low_supply, row uvlo_fall, met on the schematic: 1.89909 V (at least 1.7, at most 2) at ff_hot_low_supply iload=0.01 sel18=1; 3 values from 1.8988 to 1.8991
* ff_hot_low_supply, row uvlo_hysteresis, met on the schematic: 277.519 mV (at least 100) at ff_hot_low_supply iload=0.01 sel18=1; 2 values from 277.52 to 284.7
* ff_hot_low_supply, row uvlo_overshoot, met on the schematic: 0.5965 % (at most 5) at ff_hot_low_supply iload=0.01 sel18=1; 2 values from 0.34558 to 0.5965

* ss_cold_low_passives iload=0.01 sel18=0: t_supply=0.0014, t_on=0.0021719, t_off=0.0094092, uvlo_rise_v=2.1719..2.1719, uvlo_fall_v=1.8898..1.8898, vout_peak=1.2061, uvlo_hyst_mv=282.13, vout_over_pct=0.51117
* ss_cold_low_passives iload=0.01 sel18=1: t_supply=0.0014, t_on=0.0021721, t_off=0.0094093, uvlo_rise_v=2.1721..2.1721, uvlo_fall_v=1.8897..1.8897, vout_peak=1.8103, uvlo_hyst_mv=282.4, vout_over_pct=0.56961
* ss_cold_low_passives, row uvlo_rise, met on the schematic: 2.17208 V (at most 2.35) at ss_cold_low_passives iload=0.01 sel18=1; 4 values from 2.1719 to 2.1721
* ss_cold_low_passives, row uvlo_fall, met on the schematic: 1.88981 V (at least 1.7, at most 2) at ss_cold_low_passives iload=0.01 sel18=0; 4 values from 1.8897 to 1.8898
* ss_cold_low_passives, row uvlo_hysteresis, met on the schematic: 282.133 mV (at least 100) at ss_cold_low_passives iload=0.01 sel18=0; 2 values from 282.13 to 282.4
* ss_cold_low_passives, row uvlo_overshoot, met on the schematic: 0.569611 % (at most 5) at ss_cold_low_passives iload=0.01 sel18=1; 2 values from 0.51117 to 0.56961

* ss_hot_low_supply iload=0.01 sel18=0: t_supply=0.0014, t_on=0.0021768, t_off=0.0094008, uvlo_rise_v=2.1768..2.1768, uvlo_fall_v=1.8988..1.8988, vout_peak=1.2049, uvlo_hyst_mv=278.05, vout_over_pct=0.40667
* ss_hot_low_supply iload=0.01 sel18=1: t_supply=0.0014, t_on=0.0021812, t_off=0.0094008, uvlo_rise_v=2.1812..2.1812, uvlo_fall_v=1.8986..1.8986, vout_peak=1.8119, uvlo_hyst_mv=282.58, vout_over_pct=0.66228
* ss_hot_low_supply, row uvlo_rise, met on the schematic: 2.18116 V (at most 2.35) at ss_hot_low_supply iload=0.01 sel18=1; 4 values from 2.1768 to 2.1812
* ss_hot_low_supply, row uvlo_fall, met on the schematic: 1.89878 V (at least 1.7, at most 2) at ss_hot_low_supply iload=0.01 sel18=0; 4 values from 1.8986 to 1.8988
* ss_hot_low_supply, row uvlo_hysteresis, met on the schematic: 278.052 mV (at least 100) at ss_hot_low_supply iload=0.01 sel18=0; 2 values from 278.05 to 282.58
* ss_hot_low_supply, row uvlo_overshoot, met on the schematic: 0.662278 % (at most 5) at ss_hot_low_supply iload=0.01 sel18=1; 2 values from 0.40667 to 0.66228

loop
----

* ff_cold_high_supply iload=0.0 sel18=0.0: ibias_ua=1.6118, pm_deg=55.315, ugf_hz=736.54, dc_phase_deg=-0.16179, dc_gain_db=106.75, crossings=1, valley_margin_deg=11.383, valley_hz=21.135
* ff_cold_high_supply iload=0.0 sel18=1.0: ibias_ua=1.6118, pm_deg=56.182, ugf_hz=654.25, dc_phase_deg=-0.16769, dc_gain_db=106.45, crossings=1, valley_margin_deg=10.923, valley_hz=19.953
* ff_cold_high_supply iload=0.02 sel18=0.0: ibias_ua=1.6117, pm_deg=54.223, ugf_hz=1.4464e+05, dc_phase_deg=-0.17297, dc_gain_db=124.34, crossings=1, valley_margin_deg=54.223, valley_hz=1.4464e+05
* ff_cold_high_supply iload=0.02 sel18=1.0: ibias_ua=1.6117, pm_deg=55.244, ugf_hz=1.4414e+05, dc_phase_deg=-0.178, dc_gain_db=118.62, crossings=1, valley_margin_deg=55.244, valley_hz=1.4414e+05
* ff_cold_high_supply iload=0.0 sel18=0.0 mismatch: ibias_ua=1.5136..1.6585(sigma 0.0603), pm_deg=55.066..55.452(sigma 0.124), ugf_hz=714.77..780.91(sigma 19.5), dc_phase_deg=-0.16875..-0.15778(sigma 0.00353), dc_gain_db=106.51..107.83(sigma 0.399), crossings=1, valley_margin_deg=11.332..11.414(sigma 0.0271), valley_hz=21.135
* ff_cold_high_supply iload=0.0 sel18=1.0 mismatch: ibias_ua=1.5136..1.6585(sigma 0.0603), pm_deg=55.849..57.945(sigma 0.661), ugf_hz=628.72..1003(sigma 127), dc_phase_deg=-0.17347..-0.1636(sigma 0.00332), dc_gain_db=106.09..110.99(sigma 1.65), crossings=1, valley_margin_deg=10.859..11.452(sigma 0.195), valley_hz=19.953..21.135(sigma 0.418)
* ff_cold_high_supply iload=0.02 sel18=0.0 mismatch: ibias_ua=1.5136..1.6584(sigma 0.0603), pm_deg=53.521..55.002(sigma 0.5), ugf_hz=1.3869e+05..1.4782e+05(sigma 3.38e+03), dc_phase_deg=-0.18225..-0.16739(sigma 0.00479), dc_gain_db=124.14..124.59(sigma 0.141), crossings=1, valley_margin_deg=53.521..55.002(sigma 0.5), valley_hz=1.3869e+05..1.4782e+05(sigma 3.38e+03)
* ff_cold_high_supply iload=0.02 sel18=1.0 mismatch: ibias_ua=1.5136..1.6584(sigma 0.0603), pm_deg=54.536..56.035(sigma 0.493), ugf_hz=1.3823e+05..1.4735e+05(sigma 3.39e+03), dc_phase_deg=-0.18733..-0.17225(sigma 0.00479), dc_gain_db=118.48..118.84(sigma 0.112), crossings=1, valley_margin_deg=54.536..56.035(sigma 0.493), valley_hz=1.3823e+05..1.4735e+05(sigma 3.39e+03)
* ff_cold_high_supply, row phase_margin, met on the schematic: 54.2232 deg (at least 45) at ff_cold_high_supply iload=0.02 sel18=0.0; 4 values from 54.223 to 56.182
* ff_cold_high_supply, row loop_polarity, met on the schematic: -0.177999 deg (at least -30, at most 30) at ff_cold_high_supply iload=0.02 sel18=1.0; 4 values from -0.178 to -0.16179
* ff_cold_high_supply, row phase_margin_no_load, met on the schematic: 54.2232 deg (at least 45) at ff_cold_high_supply iload=0.02 sel18=0.0; 4 values from 54.223 to 56.182
* ff_cold_high_supply, row loop_valley_margin, met on the schematic: 10.9232 deg (at least 10) at ff_cold_high_supply iload=0.0 sel18=1.0; 4 values from 10.923 to 55.244
* ff_cold_high_supply, row phase_margin_mismatch, met on the schematic: 53.5214 deg (at least 45) at ff_cold_high_supply iload=0.02 sel18=0.0 sample 5; 32 values from 53.521 to 57.945

* ff_hot_high_passives: not run

* ff_hot_low_supply iload=0.0 sel18=0.0: ibias_ua=2.4276, pm_deg=54.853, ugf_hz=539.51, dc_phase_deg=-0.063158, dc_gain_db=89.868, crossings=1, valley_margin_deg=15.492, valley_hz=26.607
* ff_hot_low_supply iload=0.0 sel18=1.0: ibias_ua=2.4276, pm_deg=53.29, ugf_hz=394.17, dc_phase_deg=-0.064784, dc_gain_db=86.725, crossings=1, valley_margin_deg=15.355, valley_hz=26.607
* ff_hot_low_supply iload=0.02 sel18=0.0: ibias_ua=2.4275, pm_deg=60.967, ugf_hz=1.0209e+05, dc_phase_deg=-0.098021, dc_gain_db=110.1, crossings=1, valley_margin_deg=60.967, valley_hz=1.0209e+05
* ff_hot_low_supply iload=0.02 sel18=1.0: ibias_ua=2.4275, pm_deg=63.878, ugf_hz=98383, dc_phase_deg=-0.046505, dc_gain_db=92.978, crossings=1, valley_margin_deg=63.878, valley_hz=98383
* ff_hot_low_supply iload=0.0 sel18=0.0 mismatch: ibias_ua=2.3356..2.4705(sigma 0.0564), pm_deg=54.3..55.034(sigma 0.243), ugf_hz=482.5..585.18(sigma 38.5), dc_phase_deg=-0.069634..-0.057005(sigma 0.00453), dc_gain_db=87.133..92.26(sigma 1.93), crossings=1, valley_margin_deg=14.79..16.297(sigma 0.529), valley_hz=25.119..28.184(sigma 1.28)
* ff_hot_low_supply iload=0.0 sel18=1.0 mismatch: ibias_ua=2.3356..2.4705(sigma 0.0564), pm_deg=45.786..55.597(sigma 3.61), ugf_hz=229.29..516.92(sigma 110), dc_phase_deg=-0.072488..-0.056166(sigma 0.00657), dc_gain_db=76.038..91.427(sigma 5.91), crossings=1, valley_margin_deg=14.585..18.314(sigma 1.43), valley_hz=25.119..31.623(sigma 2.58)
* ff_hot_low_supply iload=0.02 sel18=0.0 mismatch: ibias_ua=2.3355..2.4704(sigma 0.0564), pm_deg=60.664..61.322(sigma 0.249), ugf_hz=99135..1.0342e+05(sigma 1.55e+03), dc_phase_deg=-0.10695..-0.086815(sigma 0.00807), dc_gain_db=108.85..110.9(sigma 0.748), crossings=1, valley_margin_deg=60.664..61.322(sigma 0.249), valley_hz=99135..1.0342e+05(sigma 1.55e+03)
* ff_hot_low_supply iload=0.02 sel18=1.0 mismatch: ibias_ua=2.3355..2.4704(sigma 0.0564), pm_deg=63.513..64.255(sigma 0.263), ugf_hz=95690..99582(sigma 1.44e+03), dc_phase_deg=-0.061486..-0.031693(sigma 0.0113), dc_gain_db=89.463..95.363(sigma 2.24), crossings=1, valley_margin_deg=63.513..64.255(sigma 0.263), valley_hz=95690..99582(sigma 1.44e+03)
* ff_hot_low_supply, row phase_margin, met on the schematic: 53.2902 deg (at least 45) at ff_hot_low_supply iload=0.0 sel18=1.0; 4 values from 53.29 to 63.878
* ff_hot_low_supply, row loop_polarity, met on the schematic: -0.0980215 deg (at least -30, at most 30) at ff_hot_low_supply iload=0.02 sel18=0.0; 4 values from -0.098021 to -0.046505
* ff_hot_low_supply, row phase_margin_no_load, met on the schematic: 53.2902 deg (at least 45) at ff_hot_low_supply iload=0.0 sel18=1.0; 4 values from 53.29 to 63.878
* ff_hot_low_supply, row loop_valley_margin, met on the schematic: 15.3552 deg (at least 10) at ff_hot_low_supply iload=0.0 sel18=1.0; 4 values from 15.355 to 63.878
* ff_hot_low_supply, row phase_margin_mismatch, met on the schematic: 45.7865 deg (at least 45) at ff_hot_low_supply iload=0.0 sel18=1.0 sample 2; 32 values from 45.786 to 64.255

* ss_cold_low_passives: not run

* ss_hot_low_supply iload=0.0 sel18=0.0: ibias_ua=2.4822, pm_deg=54.63, ugf_hz=562.2, dc_phase_deg=-0.081148, dc_gain_db=94.718, crossings=1, valley_margin_deg=13.51, valley_hz=25.119
* ss_hot_low_supply iload=0.0 sel18=1.0: ibias_ua=2.4822, pm_deg=55.666, ugf_hz=563.18, dc_phase_deg=-0.087025, dc_gain_db=95.764, crossings=1, valley_margin_deg=13.231, valley_hz=23.714
* ss_hot_low_supply iload=0.02 sel18=0.0: ibias_ua=2.4821, pm_deg=61.435, ugf_hz=1.0141e+05, dc_phase_deg=-0.13183, dc_gain_db=113.54, crossings=1, valley_margin_deg=61.435, valley_hz=1.0141e+05
* ss_hot_low_supply iload=0.02 sel18=1.0: ibias_ua=2.4821, pm_deg=64.478, ugf_hz=97741, dc_phase_deg=-0.13341, dc_gain_db=102.93, crossings=1, valley_margin_deg=64.478, valley_hz=97741
* ss_hot_low_supply iload=0.0 sel18=0.0 mismatch: ibias_ua=2.3944..2.524(sigma 0.0547), pm_deg=53.95..55.004(sigma 0.367), ugf_hz=500.25..631.83(sigma 46.9), dc_phase_deg=-0.086308..-0.078314(sigma 0.00312), dc_gain_db=92.926..96.929(sigma 1.45), crossings=1, valley_margin_deg=13.255..13.719(sigma 0.167), valley_hz=23.714..25.119(sigma 0.497)
* ss_hot_low_supply iload=0.0 sel18=1.0 mismatch: ibias_ua=2.3944..2.524(sigma 0.0547), pm_deg=46.099..56.108(sigma 4.11), ugf_hz=257.73..616.02(sigma 144), dc_phase_deg=-0.088345..-0.075838(sigma 0.00416), dc_gain_db=84.891..96.634(sigma 4.65), crossings=1, valley_margin_deg=13.198..13.728(sigma 0.172), valley_hz=23.714..25.119(sigma 0.751)
* ss_hot_low_supply iload=0.02 sel18=0.0 mismatch: ibias_ua=2.3944..2.524(sigma 0.0547), pm_deg=61.014..61.699(sigma 0.209), ugf_hz=98773..1.0248e+05(sigma 1.36e+03), dc_phase_deg=-0.13821..-0.1291(sigma 0.00329), dc_gain_db=113.39..113.86(sigma 0.147), crossings=1, valley_margin_deg=61.014..61.699(sigma 0.209), valley_hz=98773..1.0248e+05(sigma 1.36e+03)
* ss_hot_low_supply iload=0.02 sel18=1.0 mismatch: ibias_ua=2.3944..2.524(sigma 0.0547), pm_deg=64.202..64.721(sigma 0.202), ugf_hz=95236..98898(sigma 1.35e+03), dc_phase_deg=-0.13997..-0.13094(sigma 0.00317), dc_gain_db=102.79..103.25(sigma 0.143), crossings=1, valley_margin_deg=64.202..64.721(sigma 0.202), valley_hz=95236..98898(sigma 1.35e+03)
* ss_hot_low_supply, row phase_margin, met on the schematic: 54.6298 deg (at least 45) at ss_hot_low_supply iload=0.0 sel18=0.0; 4 values from 54.63 to 64.478
* ss_hot_low_supply, row loop_polarity, met on the schematic: -0.133407 deg (at least -30, at most 30) at ss_hot_low_supply iload=0.02 sel18=1.0; 4 values from -0.13341 to -0.081148
* ss_hot_low_supply, row phase_margin_no_load, met on the schematic: 54.6298 deg (at least 45) at ss_hot_low_supply iload=0.0 sel18=0.0; 4 values from 54.63 to 64.478
* ss_hot_low_supply, row loop_valley_margin, met on the schematic: 13.2309 deg (at least 10) at ss_hot_low_supply iload=0.0 sel18=1.0; 4 values from 13.231 to 64.478
* ss_hot_low_supply, row phase_margin_mismatch, met on the schematic: 46.099 deg (at least 45) at ss_hot_low_supply iload=0.0 sel18=1.0 sample 4; 32 values from 46.099 to 64.721

noise
-----

* ff_cold_high_supply iload=0.01 sel18=1: ibias_ua=1.6118, vout_uvrms=16.019, ref_out_uvrms=3.2581, ref_own_uvrms=14.077, ref_ratio=0.2314
* ff_cold_high_supply iload=0.01 sel18=1 mismatch: ibias_ua=1.5136..1.6585(sigma 0.0603), vout_uvrms=15.948..16.169(sigma 0.0681), ref_out_uvrms=3.2448..3.2675(sigma 0.00745), ref_own_uvrms=14.061..14.104(sigma 0.0165), ref_ratio=0.2308..0.2322(sigma 0.00045)
* ff_cold_high_supply, row noise, met on the schematic: 16.0194 uVrms (at most 60) at ff_cold_high_supply iload=0.01 sel18=1
* ff_cold_high_supply, row ref_ratio, met on the schematic: 0.2314 (at most 0.4) at ff_cold_high_supply iload=0.01 sel18=1
* ff_cold_high_supply, row noise_stretch, met on the schematic: 16.0194 uVrms (at most 30) at ff_cold_high_supply iload=0.01 sel18=1
* ff_cold_high_supply, row noise_mismatch, met on the schematic: 16.169 uVrms (at most 60) at ff_cold_high_supply iload=0.01 sel18=1 sample 2; 8 values from 15.948 to 16.169

* ff_hot_high_passives iload=0.01 sel18=1: ibias_ua=2.1627, vout_uvrms=20.333, ref_out_uvrms=4.4089, ref_own_uvrms=20.6, ref_ratio=0.214
* ff_hot_high_passives iload=0.01 sel18=1 mismatch: ibias_ua=2.0759..2.2025(sigma 0.0526), vout_uvrms=20.257..20.453(sigma 0.0586), ref_out_uvrms=4.3983..4.4215(sigma 0.00807), ref_own_uvrms=20.581..20.637(sigma 0.0223), ref_ratio=0.2134..0.2148(sigma 0.000417)
* ff_hot_high_passives, row noise, met on the schematic: 20.3331 uVrms (at most 60) at ff_hot_high_passives iload=0.01 sel18=1
* ff_hot_high_passives, row ref_ratio, met on the schematic: 0.214 (at most 0.4) at ff_hot_high_passives iload=0.01 sel18=1
* ff_hot_high_passives, row noise_stretch, met on the schematic: 20.3331 uVrms (at most 30) at ff_hot_high_passives iload=0.01 sel18=1
* ff_hot_high_passives, row noise_mismatch, met on the schematic: 20.4527 uVrms (at most 60) at ff_hot_high_passives iload=0.01 sel18=1 sample 2; 8 values from 20.257 to 20.453

* ff_hot_low_supply iload=0.01 sel18=1: ibias_ua=2.4276, vout_uvrms=20.349, ref_out_uvrms=4.1402, ref_own_uvrms=19.261, ref_ratio=0.2149
* ff_hot_low_supply iload=0.01 sel18=1 mismatch: ibias_ua=2.3356..2.4705(sigma 0.0564), vout_uvrms=20.272..20.465(sigma 0.0607), ref_out_uvrms=4.1279..4.1494(sigma 0.00673), ref_own_uvrms=19.244..19.297(sigma 0.0211), ref_ratio=0.2142..0.2156(sigma 0.000391)
* ff_hot_low_supply, row noise, met on the schematic: 20.3488 uVrms (at most 60) at ff_hot_low_supply iload=0.01 sel18=1
* ff_hot_low_supply, row ref_ratio, met on the schematic: 0.2149 (at most 0.4) at ff_hot_low_supply iload=0.01 sel18=1
* ff_hot_low_supply, row noise_stretch, met on the schematic: 20.3488 uVrms (at most 30) at ff_hot_low_supply iload=0.01 sel18=1
* ff_hot_low_supply, row noise_mismatch, met on the schematic: 20.4646 uVrms (at most 60) at ff_hot_low_supply iload=0.01 sel18=1 sample 2; 8 values from 20.272 to 20.465

* ss_cold_low_passives iload=0.01 sel18=1: ibias_ua=1.8903, vout_uvrms=16.009, ref_out_uvrms=3.0124, ref_own_uvrms=12.533, ref_ratio=0.2404
* ss_cold_low_passives iload=0.01 sel18=1 mismatch: ibias_ua=1.7896..1.942(sigma 0.0641), vout_uvrms=15.939..16.156(sigma 0.0626), ref_out_uvrms=3.0046..3.0177(sigma 0.00445), ref_own_uvrms=12.52..12.556(sigma 0.0145), ref_ratio=0.2399..0.2409(sigma 0.000307)
* ss_cold_low_passives, row noise, met on the schematic: 16.0089 uVrms (at most 60) at ss_cold_low_passives iload=0.01 sel18=1
* ss_cold_low_passives, row ref_ratio, met on the schematic: 0.2404 (at most 0.4) at ss_cold_low_passives iload=0.01 sel18=1
* ss_cold_low_passives, row noise_stretch, met on the schematic: 16.0089 uVrms (at most 30) at ss_cold_low_passives iload=0.01 sel18=1
* ss_cold_low_passives, row noise_mismatch, met on the schematic: 16.1556 uVrms (at most 60) at ss_cold_low_passives iload=0.01 sel18=1 sample 2; 8 values from 15.939 to 16.156

* ss_hot_low_supply iload=0.01 sel18=1: ibias_ua=2.4822, vout_uvrms=20.195, ref_out_uvrms=4.0417, ref_own_uvrms=18.607, ref_ratio=0.2172
* ss_hot_low_supply iload=0.01 sel18=1 mismatch: ibias_ua=2.3944..2.524(sigma 0.0547), vout_uvrms=20.086..20.294(sigma 0.0634), ref_out_uvrms=4.0291..4.0484(sigma 0.00602), ref_own_uvrms=18.59..18.641(sigma 0.0205), ref_ratio=0.2164..0.2177(sigma 0.000374)
* ss_hot_low_supply, row noise, met on the schematic: 20.1945 uVrms (at most 60) at ss_hot_low_supply iload=0.01 sel18=1
* ss_hot_low_supply, row ref_ratio, met on the schematic: 0.2172 (at most 0.4) at ss_hot_low_supply iload=0.01 sel18=1
* ss_hot_low_supply, row noise_stretch, met on the schematic: 20.1945 uVrms (at most 30) at ss_hot_low_supply iload=0.01 sel18=1
* ss_hot_low_supply, row noise_mismatch, met on the schematic: 20.2935 uVrms (at most 60) at ss_hot_low_supply iload=0.01 sel18=1 sample 2; 8 values from 20.086 to 20.294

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

psrr
----

* ff_cold_high_supply iload=0.01 sel18=1 vdd=2.5: ibias_ua=1.5865, psrr_db=48.089, psrr_10hz_db=78.887, psrr_1k_db=60.366, psrr_100k_db=46.117, aux_error_10hz_db=90.802, ea_error_10hz_db=79.631, ea_error_1k_db=52.822
* ff_cold_high_supply iload=0.01 sel18=1: ibias_ua=1.6118, psrr_db=52.067, psrr_10hz_db=83.336, psrr_1k_db=59.144, psrr_100k_db=48.354, aux_error_10hz_db=95.306, ea_error_10hz_db=84.529, ea_error_1k_db=51.325
* ff_cold_high_supply iload=0.01 sel18=1 mismatch: ibias_ua=1.5136..1.6585(sigma 0.0603), psrr_db=51.347..52.489(sigma 0.441), psrr_10hz_db=81.834..86.251(sigma 1.29), psrr_1k_db=58.888..59.338(sigma 0.176), psrr_100k_db=47.845..48.777(sigma 0.341), aux_error_10hz_db=94.036..97.691(sigma 1.34), ea_error_10hz_db=83.71..86.767(sigma 0.918), ea_error_1k_db=51.078..51.491(sigma 0.168)
* ff_cold_high_supply, row psrr, met on the schematic: 48.08861 dB (at least 40) at ff_cold_high_supply iload=0.01 sel18=1 vdd=2.5
* ff_cold_high_supply, row psrr_10hz, met on the schematic: 83.33618 dB (at least 55) at ff_cold_high_supply iload=0.01 sel18=1
* ff_cold_high_supply, row psrr_10hz_low_supply, met on the schematic: 78.88711 dB (at least 55) at ff_cold_high_supply iload=0.01 sel18=1 vdd=2.5
* ff_cold_high_supply, row psrr_1k, met on the schematic: 59.14352 dB (at least 55) at ff_cold_high_supply iload=0.01 sel18=1
* ff_cold_high_supply, row psrr_1k_low_supply, met on the schematic: 60.36615 dB (at least 55) at ff_cold_high_supply iload=0.01 sel18=1 vdd=2.5
* ff_cold_high_supply, row psrr_10hz_mismatch, met on the schematic: 81.83449 dB (at least 55) at ff_cold_high_supply iload=0.01 sel18=1 sample 2; 8 values from 81.834 to 86.251

* ff_hot_high_passives iload=0.01 sel18=1 vdd=2.5: ibias_ua=2.1384, psrr_db=46.614, psrr_10hz_db=73.914, psrr_1k_db=53.586, psrr_100k_db=45.289, aux_error_10hz_db=87.111, ea_error_10hz_db=75.028, ea_error_1k_db=45.14
* ff_hot_high_passives iload=0.01 sel18=1: ibias_ua=2.1627, psrr_db=52.237, psrr_10hz_db=80.903, psrr_1k_db=58.726, psrr_100k_db=47.639, aux_error_10hz_db=91.962, ea_error_10hz_db=81.739, ea_error_1k_db=50.029
* ff_hot_high_passives iload=0.01 sel18=1 mismatch: ibias_ua=2.0759..2.2025(sigma 0.0526), psrr_db=51.802..52.508(sigma 0.265), psrr_10hz_db=79.545..82.415(sigma 0.97), psrr_1k_db=58.485..58.85(sigma 0.155), psrr_100k_db=47.414..47.921(sigma 0.175), aux_error_10hz_db=90.122..93.111(sigma 0.941), ea_error_10hz_db=80.825..82.778(sigma 0.713), ea_error_1k_db=49.795..50.163(sigma 0.162)
* ff_hot_high_passives, row psrr, met on the schematic: 46.61358 dB (at least 40) at ff_hot_high_passives iload=0.01 sel18=1 vdd=2.5
* ff_hot_high_passives, row psrr_10hz, met on the schematic: 80.9029 dB (at least 55) at ff_hot_high_passives iload=0.01 sel18=1
* ff_hot_high_passives, row psrr_10hz_low_supply, met on the schematic: 73.91369 dB (at least 55) at ff_hot_high_passives iload=0.01 sel18=1 vdd=2.5
* ff_hot_high_passives, row psrr_1k, met on the schematic: 58.72569 dB (at least 55) at ff_hot_high_passives iload=0.01 sel18=1
* ff_hot_high_passives, row psrr_1k_low_supply, missed on the schematic: 53.58574 dB (at least 55) at ff_hot_high_passives iload=0.01 sel18=1 vdd=2.5
* ff_hot_high_passives, row psrr_10hz_mismatch, met on the schematic: 79.54479 dB (at least 55) at ff_hot_high_passives iload=0.01 sel18=1 sample 1; 8 values from 79.545 to 82.415

* ff_hot_low_supply iload=0.01 sel18=1 vdd=2.5: ibias_ua=2.4276, psrr_db=46.094, psrr_10hz_db=70.185, psrr_1k_db=55.912, psrr_100k_db=46.19, aux_error_10hz_db=85.337, ea_error_10hz_db=71.686, ea_error_1k_db=48.361
* ff_hot_low_supply iload=0.01 sel18=1: ibias_ua=2.4276, psrr_db=46.094, psrr_10hz_db=70.185, psrr_1k_db=55.912, psrr_100k_db=46.19, aux_error_10hz_db=85.337, ea_error_10hz_db=71.686, ea_error_1k_db=48.361
* ff_hot_low_supply iload=0.01 sel18=1 mismatch: ibias_ua=2.3356..2.4705(sigma 0.0564), psrr_db=45.779..46.376(sigma 0.213), psrr_10hz_db=69.903..87.618(sigma 7.08), psrr_1k_db=55.512..56.104(sigma 0.223), psrr_100k_db=45.99..46.394(sigma 0.142), aux_error_10hz_db=75.335..121.48(sigma 14.1), ea_error_10hz_db=72.971..92.061(sigma 6.43), ea_error_1k_db=47.928..48.511(sigma 0.191)
* ff_hot_low_supply, row psrr, met on the schematic: 46.09438 dB (at least 40) at ff_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ff_hot_low_supply, row psrr_10hz, met on the schematic: 70.18542 dB (at least 55) at ff_hot_low_supply iload=0.01 sel18=1
* ff_hot_low_supply, row psrr_10hz_low_supply, met on the schematic: 70.18542 dB (at least 55) at ff_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ff_hot_low_supply, row psrr_1k, met on the schematic: 55.91178 dB (at least 55) at ff_hot_low_supply iload=0.01 sel18=1
* ff_hot_low_supply, row psrr_1k_low_supply, met on the schematic: 55.91178 dB (at least 55) at ff_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ff_hot_low_supply, row psrr_10hz_mismatch, met on the schematic: 69.90277 dB (at least 55) at ff_hot_low_supply iload=0.01 sel18=1 sample 6; 8 values from 69.903 to 87.618

* ss_cold_low_passives iload=0.01 sel18=1 vdd=2.5: ibias_ua=1.8903, psrr_db=47.328, psrr_10hz_db=79.237, psrr_1k_db=63.352, psrr_100k_db=47.667, aux_error_10hz_db=89.934, ea_error_10hz_db=79.624, ea_error_1k_db=57.326
* ss_cold_low_passives iload=0.01 sel18=1: ibias_ua=1.8903, psrr_db=47.328, psrr_10hz_db=79.237, psrr_1k_db=63.352, psrr_100k_db=47.667, aux_error_10hz_db=89.934, ea_error_10hz_db=79.624, ea_error_1k_db=57.326
* ss_cold_low_passives iload=0.01 sel18=1 mismatch: ibias_ua=1.7896..1.942(sigma 0.0641), psrr_db=46.777..47.588(sigma 0.326), psrr_10hz_db=69.995..78.488(sigma 2.4), psrr_1k_db=63.175..63.882(sigma 0.256), psrr_100k_db=47.199..47.983(sigma 0.296), aux_error_10hz_db=88.853..91.417(sigma 0.968), ea_error_10hz_db=72.259..79.33(sigma 2.03), ea_error_1k_db=57.145..57.903(sigma 0.279)
* ss_cold_low_passives, row psrr, met on the schematic: 47.32806 dB (at least 40) at ss_cold_low_passives iload=0.01 sel18=1 vdd=2.5
* ss_cold_low_passives, row psrr_10hz, met on the schematic: 79.23731 dB (at least 55) at ss_cold_low_passives iload=0.01 sel18=1
* ss_cold_low_passives, row psrr_10hz_low_supply, met on the schematic: 79.23731 dB (at least 55) at ss_cold_low_passives iload=0.01 sel18=1 vdd=2.5
* ss_cold_low_passives, row psrr_1k, met on the schematic: 63.3523 dB (at least 55) at ss_cold_low_passives iload=0.01 sel18=1
* ss_cold_low_passives, row psrr_1k_low_supply, met on the schematic: 63.3523 dB (at least 55) at ss_cold_low_passives iload=0.01 sel18=1 vdd=2.5
* ss_cold_low_passives, row psrr_10hz_mismatch, met on the schematic: 69.99455 dB (at least 55) at ss_cold_low_passives iload=0.01 sel18=1 sample 1; 8 values from 69.995 to 78.488

* ss_hot_low_supply iload=0.01 sel18=1 vdd=2.5: ibias_ua=2.4822, psrr_db=45.977, psrr_10hz_db=77.676, psrr_1k_db=56.556, psrr_100k_db=46.709, aux_error_10hz_db=86.284, ea_error_10hz_db=77.43, ea_error_1k_db=49.174
* ss_hot_low_supply iload=0.01 sel18=1: ibias_ua=2.4822, psrr_db=45.977, psrr_10hz_db=77.676, psrr_1k_db=56.556, psrr_100k_db=46.709, aux_error_10hz_db=86.284, ea_error_10hz_db=77.43, ea_error_1k_db=49.174
* ss_hot_low_supply iload=0.01 sel18=1 mismatch: ibias_ua=2.3944..2.524(sigma 0.0547), psrr_db=45.613..46.17(sigma 0.209), psrr_10hz_db=66.779..78.49(sigma 3.51), psrr_1k_db=56.302..56.779(sigma 0.182), psrr_100k_db=46.478..46.897(sigma 0.154), aux_error_10hz_db=76.515..101.97(sigma 8.06), ea_error_10hz_db=70.182..72.868(sigma 0.779), ea_error_1k_db=49.002..49.426(sigma 0.155)
* ss_hot_low_supply, row psrr, met on the schematic: 45.97692 dB (at least 40) at ss_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ss_hot_low_supply, row psrr_10hz, met on the schematic: 77.67641 dB (at least 55) at ss_hot_low_supply iload=0.01 sel18=1
* ss_hot_low_supply, row psrr_10hz_low_supply, met on the schematic: 77.67641 dB (at least 55) at ss_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ss_hot_low_supply, row psrr_1k, met on the schematic: 56.55636 dB (at least 55) at ss_hot_low_supply iload=0.01 sel18=1
* ss_hot_low_supply, row psrr_1k_low_supply, met on the schematic: 56.55636 dB (at least 55) at ss_hot_low_supply iload=0.01 sel18=1 vdd=2.5
* ss_hot_low_supply, row psrr_10hz_mismatch, met on the schematic: 66.7787 dB (at least 55) at ss_hot_low_supply iload=0.01 sel18=1 sample 4; 8 values from 66.779 to 78.49

short
-----

* ff_cold_high_supply iload=0.01 sel18=0.0 soft=0.0: before=1.2001, iin_peak=-0.055179, iin_held=-0.037576, iin_late_min=-0.03754, iin_late_max=-0.031959, vout_shorted=0.036917, peak=1.2051, final=1.2001, t_back=0.0035247, ishort_ma=55.179, ishort_held_ma=37.576, ishort_ripple_ma=5.5817, vout_shorted_v=0.036917, short_over_pct=0.41621, short_recover_ms=2.0237, final_err_pct=0.0024998
* ff_cold_high_supply iload=0.01 sel18=0.0 soft=1.0: before=0.77384, iin_peak=-0.03839, iin_held=-0.03839, iin_late_min=-0.038358, iin_late_max=-0.038326, vout_shorted=0.037655, peak=1.2051, final=1.2001, t_back=0.0054397, ishort_ma=38.39, ishort_held_ma=38.39, ishort_ripple_ma=0.03169, vout_shorted_v=0.037655, short_over_pct=0.42225, short_recover_ms=1.9387, final_err_pct=0.01
* ff_cold_high_supply iload=0.01 sel18=1.0 soft=0.0: before=1.7999, iin_peak=-0.055203, iin_held=-0.03836, iin_late_min=-0.03836, iin_late_max=-0.035701, vout_shorted=0.037757, peak=1.8108, final=1.7999, t_back=0.0034186, ishort_ma=55.203, ishort_held_ma=38.36, ishort_ripple_ma=2.6591, vout_shorted_v=0.037757, short_over_pct=0.60727, short_recover_ms=1.9176, final_err_pct=0.0025002
* ff_cold_high_supply iload=0.01 sel18=1.0 soft=1.0: before=1.1636, iin_peak=-0.038391, iin_held=-0.038391, iin_late_min=-0.038358, iin_late_max=-0.03832, vout_shorted=0.037759, peak=1.8108, final=1.7999, t_back=0.0054408, ishort_ma=38.391, ishort_held_ma=38.391, ishort_ripple_ma=0.03808, vout_shorted_v=0.037759, short_over_pct=0.60128, short_recover_ms=1.9398, final_err_pct=-0.0068333
* ff_cold_high_supply iload=0.01 sel18=0.0 soft=0.0 vdd=3.6: before=1.2001, iin_peak=-0.055179, iin_held=-0.037576, iin_late_min=-0.03754, iin_late_max=-0.031959, vout_shorted=0.036917, peak=1.2051, final=1.2001, t_back=0.0035247, ishort_ma=55.179, ishort_held_ma=37.576, ishort_ripple_ma=5.5817, vout_shorted_v=0.036917, short_over_pct=0.41621, short_recover_ms=2.0237, final_err_pct=0.0024998
* ff_cold_high_supply iload=0.01 sel18=0.0 soft=1.0 vdd=3.6: before=0.77384, iin_peak=-0.03839, iin_held=-0.03839, iin_late_min=-0.038358, iin_late_max=-0.038326, vout_shorted=0.037655, peak=1.2051, final=1.2001, t_back=0.0054397, ishort_ma=38.39, ishort_held_ma=38.39, ishort_ripple_ma=0.03169, vout_shorted_v=0.037655, short_over_pct=0.42225, short_recover_ms=1.9387, final_err_pct=0.01
* ff_cold_high_supply iload=0.01 sel18=1.0 soft=0.0 vdd=3.6: before=1.7999, iin_peak=-0.055203, iin_held=-0.03836, iin_late_min=-0.03836, iin_late_max=-0.035701, vout_shorted=0.037757, peak=1.8108, final=1.7999, t_back=0.0034186, ishort_ma=55.203, ishort_held_ma=38.36, ishort_ripple_ma=2.6591, vout_shorted_v=0.037757, short_over_pct=0.60727, short_recover_ms=1.9176, final_err_pct=0.0025002
* ff_cold_high_supply iload=0.01 sel18=1.0 soft=1.0 vdd=3.6: before=1.1636, iin_peak=-0.038391, iin_held=-0.038391, iin_late_min=-0.038358, iin_late_max=-0.03832, vout_shorted=0.037759, peak=1.8108, final=1.7999, t_back=0.0054408, ishort_ma=38.391, ishort_held_ma=38.391, ishort_ripple_ma=0.03808, vout_shorted_v=0.037759, short_over_pct=0.60128, short_recover_ms=1.9398, final_err_pct=-0.0068333
* ff_cold_high_supply, row short_current, met on the schematic: 55.2026 mA (at most 80) at ff_cold_high_supply iload=0.01 sel18=1.0 soft=0.0; 4 values from 38.39 to 55.203
* ff_cold_high_supply, row short_overshoot, met on the schematic: 0.607272 % (at most 5) at ff_cold_high_supply iload=0.01 sel18=1.0 soft=0.0; 4 values from 0.41621 to 0.60727
* ff_cold_high_supply, row short_recovery, met on the schematic: 2.02374 ms (at most 5) at ff_cold_high_supply iload=0.01 sel18=0.0 soft=0.0; 4 values from 1.9176 to 2.0237
* ff_cold_high_supply, row short_current_3v6, met on the schematic: 55.2026 mA (at most 80) at ff_cold_high_supply iload=0.01 sel18=1.0 soft=0.0 vdd=3.6; 4 values from 38.39 to 55.203
* ff_cold_high_supply, row short_overshoot_3v6, met on the schematic: 0.607272 % (at most 5) at ff_cold_high_supply iload=0.01 sel18=1.0 soft=0.0 vdd=3.6; 4 values from 0.41621 to 0.60727
* ff_cold_high_supply, row short_recovery_3v6, met on the schematic: 2.02374 ms (at most 5) at ff_cold_high_supply iload=0.01 sel18=0.0 soft=0.0 vdd=3.6; 4 values from 1.9176 to 2.0237

* ff_hot_high_passives iload=0.01 sel18=0.0 soft=0.0: before=1.2002, iin_peak=-0.048961, iin_held=-0.048961, iin_late_min=-0.018872, iin_late_max=-0.016625, vout_shorted=0.018517, peak=1.2043, final=1.2004, t_back=0.0042241, ishort_ma=48.961, ishort_held_ma=48.961, ishort_ripple_ma=2.2471, vout_shorted_v=0.018517, short_over_pct=0.33886, short_recover_ms=2.7231, final_err_pct=0.019997
* ff_hot_high_passives iload=0.01 sel18=0.0 soft=1.0: before=0.61136, iin_peak=-0.023441, iin_held=-0.023441, iin_late_min=-0.023431, iin_late_max=-0.023093, vout_shorted=0.02302, peak=1.2046, final=1.2002, t_back=0.0057939, ishort_ma=23.441, ishort_held_ma=23.441, ishort_ripple_ma=0.33861, vout_shorted_v=0.02302, short_over_pct=0.37992, short_recover_ms=2.2929, final_err_pct=0.020583
* ff_hot_high_passives iload=0.01 sel18=1.0 soft=0.0: before=1.7998, iin_peak=-0.048972, iin_held=-0.048972, iin_late_min=-0.019908, iin_late_max=-0.017622, vout_shorted=0.019593, peak=1.8095, final=1.8002, t_back=0.0041176, ishort_ma=48.972, ishort_held_ma=48.972, ishort_ripple_ma=2.2858, vout_shorted_v=0.019593, short_over_pct=0.53878, short_recover_ms=2.6166, final_err_pct=0.02228
* ff_hot_high_passives iload=0.01 sel18=1.0 soft=1.0: before=0.92103, iin_peak=-0.023674, iin_held=-0.023674, iin_late_min=-0.023671, iin_late_max=-0.023429, vout_shorted=0.023312, peak=1.8097, final=1.7999, t_back=0.0057246, ishort_ma=23.674, ishort_held_ma=23.674, ishort_ripple_ma=0.24212, vout_shorted_v=0.023312, short_over_pct=0.53811, short_recover_ms=2.2236, final_err_pct=-0.0045
* ff_hot_high_passives iload=0.01 sel18=0.0 soft=0.0 vdd=3.6: before=1.2002, iin_peak=-0.048961, iin_held=-0.048961, iin_late_min=-0.018872, iin_late_max=-0.016625, vout_shorted=0.018517, peak=1.2043, final=1.2004, t_back=0.0042241, ishort_ma=48.961, ishort_held_ma=48.961, ishort_ripple_ma=2.2471, vout_shorted_v=0.018517, short_over_pct=0.33886, short_recover_ms=2.7231, final_err_pct=0.019997
* ff_hot_high_passives iload=0.01 sel18=0.0 soft=1.0 vdd=3.6: before=0.61136, iin_peak=-0.023441, iin_held=-0.023441, iin_late_min=-0.023431, iin_late_max=-0.023093, vout_shorted=0.02302, peak=1.2046, final=1.2002, t_back=0.0057939, ishort_ma=23.441, ishort_held_ma=23.441, ishort_ripple_ma=0.33861, vout_shorted_v=0.02302, short_over_pct=0.37992, short_recover_ms=2.2929, final_err_pct=0.020583
* ff_hot_high_passives iload=0.01 sel18=1.0 soft=0.0 vdd=3.6: before=1.7998, iin_peak=-0.048972, iin_held=-0.048972, iin_late_min=-0.019908, iin_late_max=-0.017622, vout_shorted=0.019593, peak=1.8095, final=1.8002, t_back=0.0041176, ishort_ma=48.972, ishort_held_ma=48.972, ishort_ripple_ma=2.2858, vout_shorted_v=0.019593, short_over_pct=0.53878, short_recover_ms=2.6166, final_err_pct=0.02228
* ff_hot_high_passives iload=0.01 sel18=1.0 soft=1.0 vdd=3.6: before=0.92103, iin_peak=-0.023674, iin_held=-0.023674, iin_late_min=-0.023671, iin_late_max=-0.023429, vout_shorted=0.023312, peak=1.8097, final=1.7999, t_back=0.0057246, ishort_ma=23.674, ishort_held_ma=23.674, ishort_ripple_ma=0.24212, vout_shorted_v=0.023312, short_over_pct=0.53811, short_recover_ms=2.2236, final_err_pct=-0.0045
* ff_hot_high_passives, row short_current, met on the schematic: 48.9717 mA (at most 80) at ff_hot_high_passives iload=0.01 sel18=1.0 soft=0.0; 4 values from 23.441 to 48.972
* ff_hot_high_passives, row short_overshoot, met on the schematic: 0.538785 % (at most 5) at ff_hot_high_passives iload=0.01 sel18=1.0 soft=0.0; 4 values from 0.33886 to 0.53878
* ff_hot_high_passives, row short_recovery, met on the schematic: 2.72309 ms (at most 5) at ff_hot_high_passives iload=0.01 sel18=0.0 soft=0.0; 4 values from 2.2236 to 2.7231
* ff_hot_high_passives, row short_current_3v6, met on the schematic: 48.9717 mA (at most 80) at ff_hot_high_passives iload=0.01 sel18=1.0 soft=0.0 vdd=3.6; 4 values from 23.441 to 48.972
* ff_hot_high_passives, row short_overshoot_3v6, met on the schematic: 0.538785 % (at most 5) at ff_hot_high_passives iload=0.01 sel18=1.0 soft=0.0 vdd=3.6; 4 values from 0.33886 to 0.53878
* ff_hot_high_passives, row short_recovery_3v6, met on the schematic: 2.72309 ms (at most 5) at ff_hot_high_passives iload=0.01 sel18=0.0 soft=0.0 vdd=3.6; 4 values from 2.2236 to 2.7231

* ff_hot_low_supply iload=0.01 sel18=0.0 soft=0.0: before=1.2003, iin_peak=-0.053821, iin_held=-0.053821, iin_late_min=-0.025489, iin_late_max=-0.02174, vout_shorted=0.025041, peak=1.2059, final=1.2004, t_back=0.0036266, ishort_ma=53.821, ishort_held_ma=53.821, ishort_ripple_ma=3.7486, vout_shorted_v=0.025041, short_over_pct=0.46638, short_recover_ms=2.1256, final_err_pct=0.0099974
* ff_hot_low_supply iload=0.01 sel18=0.0 soft=1.0: before=0.76689, iin_peak=-0.028243, iin_held=-0.028243, iin_late_min=-0.02824, iin_late_max=-0.028239, vout_shorted=0.027743, peak=1.2059, final=1.2004, t_back=0.0053964, ishort_ma=28.243, ishort_held_ma=28.243, ishort_ripple_ma=0.0013, vout_shorted_v=0.027743, short_over_pct=0.49425, short_recover_ms=1.8954, final_err_pct=0.029667
* ff_hot_low_supply iload=0.01 sel18=1.0 soft=0.0: before=1.7996, iin_peak=-0.053854, iin_held=-0.053854, iin_late_min=-0.02824, iin_late_max=-0.02824, vout_shorted=0.027819, peak=1.8104, final=1.7997, t_back=0.0033936, ishort_ma=53.854, ishort_held_ma=53.854, ishort_ripple_ma=0.00025, vout_shorted_v=0.027819, short_over_pct=0.60164, short_recover_ms=1.8926, final_err_pct=0.0065015
* ff_hot_low_supply iload=0.01 sel18=1.0 soft=1.0: before=1.1545, iin_peak=-0.028246, iin_held=-0.028246, iin_late_min=-0.028241, iin_late_max=-0.02824, vout_shorted=0.027819, peak=1.811, final=1.7996, t_back=0.0053918, ishort_ma=28.246, ishort_held_ma=28.246, ishort_ripple_ma=0.00093, vout_shorted_v=0.027819, short_over_pct=0.60956, short_recover_ms=1.8908, final_err_pct=-0.020167
* ff_hot_low_supply iload=0.01 sel18=0.0 soft=0.0 vdd=3.6: before=1.2001, iin_peak=-0.055812, iin_held=-0.055812, iin_late_min=-0.025974, iin_late_max=-0.023614, vout_shorted=0.025516, peak=1.2051, final=1.2002, t_back=0.0034278, ishort_ma=55.812, ishort_held_ma=55.812, ishort_ripple_ma=2.3599, vout_shorted_v=0.025516, short_over_pct=0.41303, short_recover_ms=1.9268, final_err_pct=0.0071658
* ff_hot_low_supply iload=0.01 sel18=0.0 soft=1.0 vdd=3.6: before=0.76595, iin_peak=-0.027304, iin_held=-0.027304, iin_late_min=-0.027295, iin_late_max=-0.027202, vout_shorted=0.026818, peak=1.2049, final=1.2002, t_back=0.0053172, ishort_ma=27.304, ishort_held_ma=27.304, ishort_ripple_ma=0.09267, vout_shorted_v=0.026818, short_over_pct=0.40808, short_recover_ms=1.8162, final_err_pct=0.015333
* ff_hot_low_supply iload=0.01 sel18=1.0 soft=0.0 vdd=3.6: before=1.7997, iin_peak=-0.055812, iin_held=-0.055812, iin_late_min=-0.027576, iin_late_max=-0.027552, vout_shorted=0.027131, peak=1.8103, final=1.7998, t_back=0.0032608, ishort_ma=55.812, ishort_held_ma=55.812, ishort_ripple_ma=0.02469, vout_shorted_v=0.027131, short_over_pct=0.58637, short_recover_ms=1.7598, final_err_pct=0.0053342
* ff_hot_low_supply iload=0.01 sel18=1.0 soft=1.0 vdd=3.6: before=1.1527, iin_peak=-0.027528, iin_held=-0.027528, iin_late_min=-0.027526, iin_late_max=-0.027461, vout_shorted=0.027108, peak=1.8095, final=1.7997, t_back=0.0052629, ishort_ma=27.528, ishort_held_ma=27.528, ishort_ripple_ma=0.06459, vout_shorted_v=0.027107, short_over_pct=0.52772, short_recover_ms=1.7619, final_err_pct=-0.014
* ff_hot_low_supply, row short_current, met on the schematic: 53.8543 mA (at most 80) at ff_hot_low_supply iload=0.01 sel18=1.0 soft=0.0; 4 values from 28.243 to 53.854
* ff_hot_low_supply, row short_overshoot, met on the schematic: 0.609556 % (at most 5) at ff_hot_low_supply iload=0.01 sel18=1.0 soft=1.0; 4 values from 0.46638 to 0.60956
* ff_hot_low_supply, row short_recovery, met on the schematic: 2.12562 ms (at most 5) at ff_hot_low_supply iload=0.01 sel18=0.0 soft=0.0; 4 values from 1.8908 to 2.1256
* ff_hot_low_supply, row short_current_3v6, met on the schematic: 55.812 mA (at most 80) at ff_hot_low_supply iload=0.01 sel18=1.0 soft=0.0 vdd=3.6; 4 values from 27.304 to 55.812
* ff_hot_low_supply, row short_overshoot_3v6, met on the schematic: 0.586372 % (at most 5) at ff_hot_low_supply iload=0.01 sel18=1.0 soft=0.0 vdd=3.6; 4 values from 0.40808 to 0.58637
* ff_hot_low_supply, row short_recovery_3v6, met on the schematic: 1.92676 ms (at most 5) at ff_hot_low_supply iload=0.01 sel18=0.0 soft=0.0 vdd=3.6; 4 values from 1.7598 to 1.9268

* ss_cold_low_passives iload=0.01 sel18=0.0 soft=0.0: before=1.2004, iin_peak=-0.062931, iin_held=-0.062931, iin_late_min=-0.048902, iin_late_max=-0.048752, vout_shorted=0.048156, peak=1.6378, final=1.2004, t_back=0.0020533, ishort_ma=62.931, ishort_held_ma=62.931, ishort_ripple_ma=0.1498, vout_shorted_v=0.048156, short_over_pct=36.444, short_recover_ms=0.55228, final_err_pct=8.3307e-05
* ss_cold_low_passives iload=0.01 sel18=0.0 soft=1.0: before=0.9509, iin_peak=-0.048898, iin_held=-0.048898, iin_late_min=-0.048898, iin_late_max=-0.048774, vout_shorted=0.048158, peak=1.6379, final=1.2004, t_back=0.0040523, ishort_ma=48.898, ishort_held_ma=48.898, ishort_ripple_ma=0.12337, vout_shorted_v=0.048158, short_over_pct=36.495, short_recover_ms=0.55131, final_err_pct=0.031833
* ss_cold_low_passives iload=0.01 sel18=1.0 soft=0.0: before=1.7998, iin_peak=-0.062969, iin_held=-0.062969, iin_late_min=-0.048611, iin_late_max=-0.048042, vout_shorted=0.048006, peak=2.1183, final=1.7998, t_back=0.0022307, ishort_ma=62.969, ishort_held_ma=62.969, ishort_ripple_ma=0.5696, vout_shorted_v=0.048006, short_over_pct=17.697, short_recover_ms=0.72967, final_err_pct=5.5561e-05
* ss_cold_low_passives iload=0.01 sel18=1.0 soft=1.0: before=1.4278, iin_peak=-0.048834, iin_held=-0.048834, iin_late_min=-0.048834, iin_late_max=-0.048716, vout_shorted=0.048228, peak=2.1933, final=1.7998, t_back=0.0041047, ishort_ma=48.834, ishort_held_ma=48.834, ishort_ripple_ma=0.11787, vout_shorted_v=0.048228, short_over_pct=21.848, short_recover_ms=0.6037, final_err_pct=-0.010222
* ss_cold_low_passives iload=0.01 sel18=0.0 soft=0.0 vdd=3.6: before=1.2002, iin_peak=-0.06397, iin_held=-0.050493, iin_late_min=-0.050493, iin_late_max=-0.046483, vout_shorted=0.049621, peak=1.206, final=1.2002, t_back=0.0030212, ishort_ma=63.97, ishort_held_ma=50.493, ishort_ripple_ma=4.0095, vout_shorted_v=0.049621, short_over_pct=0.4855, short_recover_ms=1.5202, final_err_pct=0.00033327
* ss_cold_low_passives iload=0.01 sel18=0.0 soft=1.0 vdd=3.6: before=0.94719, iin_peak=-0.050546, iin_held=-0.050546, iin_late_min=-0.050489, iin_late_max=-0.050447, vout_shorted=0.049621, peak=1.2061, final=1.2002, t_back=0.0050317, ishort_ma=50.546, ishort_held_ma=50.546, ishort_ripple_ma=0.04277, vout_shorted_v=0.049621, short_over_pct=0.50683, short_recover_ms=1.5307, final_err_pct=0.018167
* ss_cold_low_passives iload=0.01 sel18=1.0 soft=0.0 vdd=3.6: before=1.7999, iin_peak=-0.06396, iin_held=-0.050491, iin_late_min=-0.05049, iin_late_max=-0.050456, vout_shorted=0.049758, peak=1.8116, final=1.7999, t_back=0.003031, ishort_ma=63.96, ishort_held_ma=50.491, ishort_ripple_ma=0.03453, vout_shorted_v=0.049758, short_over_pct=0.64953, short_recover_ms=1.53, final_err_pct=0.00033335
* ss_cold_low_passives iload=0.01 sel18=1.0 soft=1.0 vdd=3.6: before=1.4233, iin_peak=-0.050549, iin_held=-0.050549, iin_late_min=-0.050489, iin_late_max=-0.050455, vout_shorted=0.049757, peak=1.8114, final=1.7999, t_back=0.0050315, ishort_ma=50.549, ishort_held_ma=50.549, ishort_ripple_ma=0.03405, vout_shorted_v=0.049757, short_over_pct=0.63189, short_recover_ms=1.5305, final_err_pct=-0.0045556
* ss_cold_low_passives, row short_current, met on the schematic: 62.9686 mA (at most 80) at ss_cold_low_passives iload=0.01 sel18=1.0 soft=0.0; 4 values from 48.834 to 62.969
* ss_cold_low_passives, row short_overshoot, missed on the schematic: 36.4953 % (at most 5) at ss_cold_low_passives iload=0.01 sel18=0.0 soft=1.0; 4 values from 17.697 to 36.495, 4 outside
* ss_cold_low_passives, row short_recovery, met on the schematic: 0.729665 ms (at most 5) at ss_cold_low_passives iload=0.01 sel18=1.0 soft=0.0; 4 values from 0.55131 to 0.72967
* ss_cold_low_passives, row short_current_3v6, met on the schematic: 63.97 mA (at most 80) at ss_cold_low_passives iload=0.01 sel18=0.0 soft=0.0 vdd=3.6; 4 values from 50.546 to 63.97
* ss_cold_low_passives, row short_overshoot_3v6, met on the schematic: 0.649531 % (at most 5) at ss_cold_low_passives iload=0.01 sel18=1.0 soft=0.0 vdd=3.6; 4 values from 0.4855 to 0.64953
* ss_cold_low_passives, row short_recovery_3v6, met on the schematic: 1.53073 ms (at most 5) at ss_cold_low_passives iload=0.01 sel18=0.0 soft=1.0 vdd=3.6; 4 values from 1.5202 to 1.5307

* ss_hot_low_supply iload=0.01 sel18=0.0 soft=0.0: before=1.2005, iin_peak=-0.053313, iin_held=-0.053313, iin_late_min=-0.03248, iin_late_max=-0.032477, vout_shorted=0.031926, peak=1.207, final=1.2005, t_back=0.0032607, ishort_ma=53.313, ishort_held_ma=53.313, ishort_ripple_ma=0.00334, vout_shorted_v=0.031926, short_over_pct=0.54211, short_recover_ms=1.7597, final_err_pct=0.0043316
* ss_hot_low_supply iload=0.01 sel18=0.0 soft=1.0: before=0.78351, iin_peak=-0.032489, iin_held=-0.032489, iin_late_min=-0.032479, iin_late_max=-0.032478, vout_shorted=0.031927, peak=1.2069, final=1.2005, t_back=0.0052596, ishort_ma=32.489, ishort_held_ma=32.489, ishort_ripple_ma=0.00116, vout_shorted_v=0.031927, short_over_pct=0.57875, short_recover_ms=1.7586, final_err_pct=0.04225
* ss_hot_low_supply iload=0.01 sel18=1.0 soft=0.0: before=1.7997, iin_peak=-0.053342, iin_held=-0.053342, iin_late_min=-0.032479, iin_late_max=-0.032479, vout_shorted=0.032015, peak=1.8122, final=1.7998, t_back=0.0032612, ishort_ma=53.342, ishort_held_ma=53.342, ishort_ripple_ma=0.00081, vout_shorted_v=0.032015, short_over_pct=0.69835, short_recover_ms=1.7602, final_err_pct=0.0044452
* ss_hot_low_supply iload=0.01 sel18=1.0 soft=1.0: before=1.1777, iin_peak=-0.032491, iin_held=-0.032491, iin_late_min=-0.03248, iin_late_max=-0.032478, vout_shorted=0.032015, peak=1.8122, final=1.7997, t_back=0.0052605, ishort_ma=32.491, ishort_held_ma=32.491, ishort_ripple_ma=0.00185, vout_shorted_v=0.032015, short_over_pct=0.678, short_recover_ms=1.7595, final_err_pct=-0.016056
* ss_hot_low_supply iload=0.01 sel18=0.0 soft=0.0 vdd=3.6: before=1.2003, iin_peak=-0.0546, iin_held=-0.0546, iin_late_min=-0.028732, iin_late_max=-0.024693, vout_shorted=0.028224, peak=1.2057, final=1.2003, t_back=0.003331, ishort_ma=54.6, ishort_held_ma=54.6, ishort_ripple_ma=4.0388, vout_shorted_v=0.028224, short_over_pct=0.45148, short_recover_ms=1.83, final_err_pct=0.004249
* ss_hot_low_supply iload=0.01 sel18=0.0 soft=1.0 vdd=3.6: before=0.77879, iin_peak=-0.031917, iin_held=-0.031917, iin_late_min=-0.031909, iin_late_max=-0.031906, vout_shorted=0.031318, peak=1.2061, final=1.2003, t_back=0.0050415, ishort_ma=31.917, ishort_held_ma=31.917, ishort_ripple_ma=0.00353, vout_shorted_v=0.031318, short_over_pct=0.51133, short_recover_ms=1.5405, final_err_pct=0.024917
* ss_hot_low_supply iload=0.01 sel18=1.0 soft=0.0 vdd=3.6: before=1.7998, iin_peak=-0.054606, iin_held=-0.054606, iin_late_min=-0.02931, iin_late_max=-0.025177, vout_shorted=0.028876, peak=1.811, final=1.7999, t_back=0.0032895, ishort_ma=54.606, ishort_held_ma=54.606, ishort_ripple_ma=4.1334, vout_shorted_v=0.028876, short_over_pct=0.62062, short_recover_ms=1.7885, final_err_pct=0.0045004
* ss_hot_low_supply iload=0.01 sel18=1.0 soft=1.0 vdd=3.6: before=1.1712, iin_peak=-0.031919, iin_held=-0.031919, iin_late_min=-0.031914, iin_late_max=-0.031913, vout_shorted=0.031407, peak=1.8118, final=1.7999, t_back=0.0050459, ishort_ma=31.919, ishort_held_ma=31.919, ishort_ripple_ma=0.00156, vout_shorted_v=0.031407, short_over_pct=0.657, short_recover_ms=1.5449, final_err_pct=-0.0081667
* ss_hot_low_supply, row short_current, met on the schematic: 53.3424 mA (at most 80) at ss_hot_low_supply iload=0.01 sel18=1.0 soft=0.0; 4 values from 32.489 to 53.342
* ss_hot_low_supply, row short_overshoot, met on the schematic: 0.698346 % (at most 5) at ss_hot_low_supply iload=0.01 sel18=1.0 soft=0.0; 4 values from 0.54211 to 0.69835
* ss_hot_low_supply, row short_recovery, met on the schematic: 1.76024 ms (at most 5) at ss_hot_low_supply iload=0.01 sel18=1.0 soft=0.0; 4 values from 1.7586 to 1.7602
* ss_hot_low_supply, row short_current_3v6, met on the schematic: 54.606 mA (at most 80) at ss_hot_low_supply iload=0.01 sel18=1.0 soft=0.0 vdd=3.6; 4 values from 31.917 to 54.606
* ss_hot_low_supply, row short_overshoot_3v6, met on the schematic: 0.657 % (at most 5) at ss_hot_low_supply iload=0.01 sel18=1.0 soft=1.0 vdd=3.6; 4 values from 0.45148 to 0.657
* ss_hot_low_supply, row short_recovery_3v6, met on the schematic: 1.83001 ms (at most 5) at ss_hot_low_supply iload=0.01 sel18=0.0 soft=0.0 vdd=3.6; 4 values from 1.5405 to 1.83

regulation
----------

* ff_cold_high_supply: not run

* ff_hot_high_passives: not run

* ff_hot_low_supply iload=0.0001 sel18=0 mismatch: vout_err_pct=-0.32944..0.49007(sigma 0.191), ibias_ua=2.3356..2.5464(sigma 0.0588), iin_ua=220.16..229.56(sigma 2.57)
* ff_hot_low_supply iload=0.0001 sel18=1 mismatch: vout_err_pct=-0.30139..0.53452(sigma 0.227), ibias_ua=2.3356..2.5464(sigma 0.0588), iin_ua=223..232.59(sigma 2.61)
* ff_hot_low_supply iload=0.02 sel18=0 mismatch: vout_err_pct=-0.34442..0.47864(sigma 0.192), ibias_ua=2.3355..2.5463(sigma 0.0588), iin_ua=20172..20184(sigma 3.29)
* ff_hot_low_supply iload=0.02 sel18=1 mismatch: vout_err_pct=-0.31685..0.52202(sigma 0.228), ibias_ua=2.3355..2.5463(sigma 0.0588), iin_ua=20179..20193(sigma 3.96)
* ff_hot_low_supply iload=0.0001 sel18=0: vout_err_pct=0.04155, ibias_ua=2.4276, iin_ua=224.25
* ff_hot_low_supply iload=0.0001 sel18=1: vout_err_pct=-0.0096589, ibias_ua=2.4276, iin_ua=227.25
* ff_hot_low_supply iload=0.02 sel18=0: vout_err_pct=0.026685, ibias_ua=2.4275, iin_ua=20178
* ff_hot_low_supply iload=0.02 sel18=1: vout_err_pct=-0.024418, ibias_ua=2.4275, iin_ua=20186
* ff_hot_low_supply, row regulation_typical, met on the schematic: 0.534523 % (at least -1, at most 1) at ff_hot_low_supply iload=0.0001 sel18=1 sample 3; 64 values from -0.34442 to 0.53452
* ff_hot_low_supply, row regulation, met on the schematic: 0.0415501 % (at least -2, at most 2) at ff_hot_low_supply iload=0.0001 sel18=0; 4 values from -0.024418 to 0.04155
* ff_hot_low_supply, row regulation_mismatch_corners, met on the schematic: 0.534523 % (at least -2, at most 2) at ff_hot_low_supply iload=0.0001 sel18=1 sample 3; 64 values from -0.34442 to 0.53452

* ss_cold_low_passives: not run

* ss_hot_low_supply iload=0.0001 sel18=0 mismatch: vout_err_pct=-0.31478..0.4987(sigma 0.19), ibias_ua=2.3944..2.5959(sigma 0.0567), iin_ua=222.95..231.93(sigma 2.46)
* ss_hot_low_supply iload=0.0001 sel18=1 mismatch: vout_err_pct=-0.29558..0.53409(sigma 0.227), ibias_ua=2.3944..2.5959(sigma 0.0567), iin_ua=226.07..235.15(sigma 2.48)
* ss_hot_low_supply iload=0.02 sel18=0 mismatch: vout_err_pct=-0.32624..0.48775(sigma 0.19), ibias_ua=2.3944..2.5958(sigma 0.0567), iin_ua=20174..20185(sigma 3.21)
* ss_hot_low_supply iload=0.02 sel18=1 mismatch: vout_err_pct=-0.30704..0.52335(sigma 0.227), ibias_ua=2.3944..2.5958(sigma 0.0567), iin_ua=20182..20191(sigma 2.64)
* ss_hot_low_supply iload=0.0001 sel18=0: vout_err_pct=0.051587, ibias_ua=2.4822, iin_ua=226.96
* ss_hot_low_supply iload=0.0001 sel18=1: vout_err_pct=-0.0057551, ibias_ua=2.4822, iin_ua=230.1
* ss_hot_low_supply iload=0.02 sel18=0: vout_err_pct=0.040057, ibias_ua=2.4821, iin_ua=20178
* ss_hot_low_supply iload=0.02 sel18=1: vout_err_pct=-0.019375, ibias_ua=2.4821, iin_ua=20186
* ss_hot_low_supply, row regulation_typical, met on the schematic: 0.534088 % (at least -1, at most 1) at ss_hot_low_supply iload=0.0001 sel18=1 sample 3; 64 values from -0.32624 to 0.53409
* ss_hot_low_supply, row regulation, met on the schematic: 0.0515866 % (at least -2, at most 2) at ss_hot_low_supply iload=0.0001 sel18=0; 4 values from -0.019375 to 0.051587
* ss_hot_low_supply, row regulation_mismatch_corners, met on the schematic: 0.534088 % (at least -2, at most 2) at ss_hot_low_supply iload=0.0001 sel18=1 sample 3; 64 values from -0.32624 to 0.53409
