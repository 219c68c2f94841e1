# Crossed corners

The locked corners pair slow devices with slow passives, low supply and the cold or
hot end, and fast with fast. These runs cross them: process against supply and
temperature, and transistors against passives. They are not part of CI, and the
locked corners stay as they are.

| Corner | MOS | npn13G2 | rppd, cap_cmim | VCC | Temperature |
|---|---|---|---|---|---|
| ss_wcs_hv_cold | ss | wcs | wcs, wcs | 2.625 V | -40 C |
| ff_bcs_lv_hot | ff | bcs | bcs, bcs | 2.375 V | 105 C |
| slow_devices_bcs_hv_cold | ss | wcs | bcs, bcs | 2.625 V | -40 C |
| fast_devices_wcs_lv_hot | ff | bcs | wcs, wcs | 2.375 V | 105 C |

The figures come from `make crossed`, which runs `signoff sim tools/crossed_corners.toml`
on every bench of `signoff/leira_drive.toml` at these corners, without mismatch. The
output stage is its extracted layout (parallel MOS fingers merged) and every other block its schematic with
estimated wire loads, as in `signoff run`. The vce_dc bench sweeps the temperature
half nearest the corner's own (-40 to 20 C at a cold corner, 35 to 105 C at a hot
one), as it does at the locked corners.

## prbs

| Corner | Figures |
|---|---|
| ss_wcs_hv_cold | bit_errors=0, swing_vpp=0.71125, rise_ps=9.1683, fall_ps=6.155, dj_ps=0.35857, crossing_pct=49.807, vce_max_v=1.525, power_mw=217.52 |
| ff_bcs_lv_hot | bit_errors=0, swing_vpp=0.66582, rise_ps=8.98, fall_ps=6.2344, dj_ps=0.16423, crossing_pct=49.784, vce_max_v=1.2933, power_mw=190.76 |
| slow_devices_bcs_hv_cold | bit_errors=0, swing_vpp=0.65914, rise_ps=8.9771, fall_ps=6.3314, dj_ps=0.22523, crossing_pct=49.76, vce_max_v=1.5328, power_mw=228.33 |
| fast_devices_wcs_lv_hot | bit_errors=0, swing_vpp=0.71941, rise_ps=8.9452, fall_ps=5.9625, dj_ps=0.2108, crossing_pct=49.819, vce_max_v=1.374, power_mw=184.84 |

## crossing

| Corner | Figures |
|---|---|
| ss_wcs_hv_cold | control_low_crossing_pct=39.158, control_low_swing_vpp=0.70606, control_low_bit_errors=0, control_neutral_crossing_pct=49.807, control_neutral_swing_vpp=0.71125, control_neutral_bit_errors=0, control_high_crossing_pct=60.459, control_high_swing_vpp=0.70576, control_high_bit_errors=0, low_pct=39.158, high_pct=60.459, swing_change_pct=0.77292, vce_max_v=1.5382 |
| ff_bcs_lv_hot | control_low_crossing_pct=39.081, control_low_swing_vpp=0.65458, control_low_bit_errors=0, control_neutral_crossing_pct=49.784, control_neutral_swing_vpp=0.66582, control_neutral_bit_errors=0, control_high_crossing_pct=60.51, control_high_swing_vpp=0.65438, control_high_bit_errors=0, low_pct=39.081, high_pct=60.51, swing_change_pct=1.7177, vce_max_v=1.3228 |
| slow_devices_bcs_hv_cold | control_low_crossing_pct=39.061, control_low_swing_vpp=0.65335, control_low_bit_errors=0, control_neutral_crossing_pct=49.76, control_neutral_swing_vpp=0.65914, control_neutral_bit_errors=0, control_high_crossing_pct=60.475, control_high_swing_vpp=0.65311, control_high_bit_errors=0, low_pct=39.061, high_pct=60.475, swing_change_pct=0.91474, vce_max_v=1.5335 |
| fast_devices_wcs_lv_hot | control_low_crossing_pct=39.16, control_low_swing_vpp=0.71032, control_low_bit_errors=0, control_neutral_crossing_pct=49.819, control_neutral_swing_vpp=0.71941, control_neutral_bit_errors=0, control_high_crossing_pct=60.485, control_high_swing_vpp=0.70988, control_high_bit_errors=0, low_pct=39.16, high_pct=60.485, swing_change_pct=1.3254, vce_max_v=1.3867 |

## ac

| Corner | Figures |
|---|---|
| ss_wcs_hv_cold | bw_ghz=19.934, rl_db=10.933 |
| ff_bcs_lv_hot | bw_ghz=22.295, rl_db=13.463 |
| slow_devices_bcs_hv_cold | bw_ghz=20.227, rl_db=13.022 |
| fast_devices_wcs_lv_hot | bw_ghz=21.986, rl_db=11.184 |

## swing_temp

| Corner | Figures |
|---|---|
| ss_wcs_hv_cold | change_pct=0.7821 |
| ff_bcs_lv_hot | change_pct=0.75393 |
| slow_devices_bcs_hv_cold | change_pct=-0.50939 |
| fast_devices_wcs_lv_hot | change_pct=0.82501 |

## bias_start

| Corner | Figures |
|---|---|
| ss_wcs_hv_cold | leave=1.5347e-07..7.3113e-06, settle_us=0.14397, mos_max_v=0.79948 |
| ff_bcs_lv_hot | leave=1.168e-07..6.793e-06, settle_us=0.1073, mos_max_v=0.71002 |
| slow_devices_bcs_hv_cold | leave=1.0632e-07..7.3313e-06, settle_us=0.09682, mos_max_v=0.79936 |
| fast_devices_wcs_lv_hot | leave=1.6574e-07..6.7941e-06, settle_us=0.15624, mos_max_v=0.70501 |

## bias_loop

| Corner | Figures |
|---|---|
| ss_wcs_hv_cold | nb_crossover=2.4832e+07, nb_phase=-97.96, nb_crossover_last=2.4832e+07, nb_phase_last=-97.96, vbn_crossover=1.1851e+08, vbn_phase=-51.059, vbn_crossover_last=1.1851e+08, vbn_phase_last=-51.059, nb_phase_margin_deg=82.04, vbn_phase_margin_deg=128.94, phase_margin_deg=82.04 |
| ff_bcs_lv_hot | nb_crossover=2.0711e+07, nb_phase=-99.565, nb_crossover_last=2.0711e+07, nb_phase_last=-99.565, vbn_crossover=7.196e+07, vbn_phase=-62.679, vbn_crossover_last=7.196e+07, vbn_phase_last=-62.679, nb_phase_margin_deg=80.435, vbn_phase_margin_deg=117.32, phase_margin_deg=80.435 |
| slow_devices_bcs_hv_cold | nb_crossover=2.9909e+07, nb_phase=-99.091, nb_crossover_last=2.9909e+07, nb_phase_last=-99.091, vbn_crossover=1.1101e+08, vbn_phase=-64.066, vbn_crossover_last=1.1101e+08, vbn_phase_last=-64.066, nb_phase_margin_deg=80.909, vbn_phase_margin_deg=115.93, phase_margin_deg=80.909 |
| fast_devices_wcs_lv_hot | nb_crossover=1.7243e+07, nb_phase=-98.111, nb_crossover_last=1.7243e+07, nb_phase_last=-98.111, vbn_crossover=8.5012e+07, vbn_phase=-45.549, vbn_crossover_last=8.5012e+07, vbn_phase_last=-45.549, nb_phase_margin_deg=81.889, vbn_phase_margin_deg=134.45, phase_margin_deg=81.889 |

## iswing_zero

| Corner | Figures |
|---|---|
| ss_wcs_hv_cold | mos_max_v=1.0624 |
| ff_bcs_lv_hot | mos_max_v=0.87948 |
| slow_devices_bcs_hv_cold | mos_max_v=1.0776 |
| fast_devices_wcs_lv_hot | mos_max_v=0.8633 |

## chain_start

| Corner | Figures |
|---|---|
| ss_wcs_hv_cold | mos_max_v=1.0638 |
| ff_bcs_lv_hot | mos_max_v=0.88086 |
| slow_devices_bcs_hv_cold | mos_max_v=1.0795 |
| fast_devices_wcs_lv_hot | mos_max_v=0.86436 |

## servo_loop

| Corner | Figures |
|---|---|
| ss_wcs_hv_cold | crossover=4.2261e+05, crossover_phase=-95.456, crossover_last=4.2261e+05, crossover_last_phase=-95.456, vcap_preset=53.849, vcap_end=0.027188, loop_gain=16.27, hp_corner_mhz=0.42261, phase_margin_deg=84.544, settle_mv=0.028418 |
| ff_bcs_lv_hot | crossover=3.1164e+05, crossover_phase=-88.672, crossover_last=3.1164e+05, crossover_last_phase=-88.672, vcap_preset=65.726, vcap_end=0.090979, loop_gain=8.8285, hp_corner_mhz=0.31164, phase_margin_deg=91.328, settle_mv=0.092879 |
| slow_devices_bcs_hv_cold | crossover=4.9525e+05, crossover_phase=-93.266, crossover_last=4.9525e+05, crossover_last_phase=-93.266, vcap_preset=65.652, vcap_end=0.0037122, loop_gain=13.034, hp_corner_mhz=0.49525, phase_margin_deg=86.734, settle_mv=0.0050025 |
| fast_devices_wcs_lv_hot | crossover=2.677e+05, crossover_phase=-90.96, crossover_last=2.677e+05, crossover_last_phase=-90.96, vcap_preset=53.897, vcap_end=0.26078, loop_gain=11.075, hp_corner_mhz=0.2677, phase_margin_deg=89.04, settle_mv=0.26259 |

## vce_dc

| Corner | Figures |
|---|---|
| ss_wcs_hv_cold | vce_temp_v=1.5001, iswing_low_vce_v=1.495, iswing_high_vce_v=1.481 |
| ff_bcs_lv_hot | vce_temp_v=1.3159, iswing_low_vce_v=1.3014, iswing_high_vce_v=1.285 |
| slow_devices_bcs_hv_cold | vce_temp_v=1.5271, iswing_low_vce_v=1.5271, iswing_high_vce_v=1.5271 |
| fast_devices_wcs_lv_hot | vce_temp_v=1.4141, iswing_low_vce_v=1.3963, iswing_high_vce_v=1.3224 |

## Rows

Each row as `signoff sim` judged it against its limit over these corners, worst first.

- function_tt, met on the schematic: 0 (at most 0) at ss_wcs_hv_cold; 4 values from 0 to 0
- function, met on the schematic: 0 (at most 0) at ss_wcs_hv_cold; 4 values from 0 to 0
- swing, met on the schematic: 0.659142 V (at least 0.5) at slow_devices_bcs_hv_cold; 4 values from 0.65914 to 0.71941
- rise, met on the schematic: 9.16828 ps (at most 16) at ss_wcs_hv_cold; 4 values from 8.9452 to 9.1683
- fall, met on the schematic: 6.33137 ps (at most 16) at slow_devices_bcs_hv_cold; 4 values from 5.9625 to 6.3314
- dj, met on the schematic: 0.358565 ps (at most 6) at ss_wcs_hv_cold; 4 values from 0.16423 to 0.35857
- bandwidth, met on the schematic: 19.934 GHz (at least 14) at ss_wcs_hv_cold; 4 values from 19.934 to 22.295
- return_loss, met on the schematic: 10.9331 dB (at least 10) at ss_wcs_hv_cold; 4 values from 10.933 to 13.463
- swing_temp, met on the schematic: 0.82501 % (at least -10, at most 10) at fast_devices_wcs_lv_hot; 4 values from -0.50939 to 0.82501
- power, met on the schematic: 228.333 mW (at most 250) at slow_devices_bcs_hv_cold; 4 values from 184.84 to 228.33
- vce, met on the schematic: 1.5328 V (at most 1.6) at slow_devices_bcs_hv_cold; 4 values from 1.2933 to 1.5328
- vce_crossing, met on the schematic: 1.53816 V (at most 1.6) at ss_wcs_hv_cold; 4 values from 1.3228 to 1.5382
- bias_startup, met on the schematic: 0.156237 us (at most 1) at fast_devices_wcs_lv_hot; 4 values from 0.09682 to 0.15624
- bias_stability, met on the schematic: 80.4354 deg (at least 45) at ff_bcs_lv_hot; 4 values from 80.435 to 82.04
- swing_stretch, met on the schematic: 0.659142 V (at least 0.6) at slow_devices_bcs_hv_cold; 4 values from 0.65914 to 0.71941
- crossing_low, missed on the schematic: 39.1601 % (at most 35) at fast_devices_wcs_lv_hot; 4 values from 39.061 to 39.16, 4 outside
- crossing_high, missed on the schematic: 60.4592 % (at least 65) at ss_wcs_hv_cold; 4 values from 60.459 to 60.51, 4 outside
- mos_bias_start, met on the schematic: 0.799475 V (at most 1.32) at ss_wcs_hv_cold; 4 values from 0.70501 to 0.79948
- mos_chain_start, met on the schematic: 1.07951 V (at most 1.32) at slow_devices_bcs_hv_cold; 4 values from 0.86436 to 1.0795
- mos_iswing_zero, met on the schematic: 1.07759 V (at most 1.32) at slow_devices_bcs_hv_cold; 4 values from 0.8633 to 1.0776
- vce_temperature, met on the schematic: 1.52711 V (at most 1.6) at slow_devices_bcs_hv_cold; 4 values from 1.3159 to 1.5271
- vce_iswing_low, met on the schematic: 1.52711 V (at most 1.6) at slow_devices_bcs_hv_cold; 4 values from 1.3014 to 1.5271
- vce_iswing_high, met on the schematic: 1.52711 V (at most 1.6) at slow_devices_bcs_hv_cold; 4 values from 1.285 to 1.5271
- crossing_swing, met on the schematic: 1.71767 % (at most 2) at ff_bcs_lv_hot; 4 values from 0.77292 to 1.7177
- servo_stability, met on the schematic: 84.5437 deg (at least 45) at ss_wcs_hv_cold; 4 values from 84.544 to 91.328
- servo_gain, met on the schematic: 8.82854 (at least 4) at ff_bcs_lv_hot; 4 values from 8.8285 to 16.27
- servo_settle, met on the schematic: 0.26259 mV (at most 2) at fast_devices_wcs_lv_hot; 4 values from 0.0050025 to 0.26259
- servo_corner, met on the schematic: 0.495254 MHz (at most 1) at slow_devices_bcs_hv_cold; 4 values from 0.2677 to 0.49525

`signoff sim` exited with 0.
