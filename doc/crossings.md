# Crossings

## Enable edges

These figures come from the schematic. The enable bench keeps the 0 dBm carrier on throughout and drives EN through 50 ohm with 100 ps edges: EN rises at 30 ns, falls at 330 ns and rises again at 410 ns. Every edge starts on an odd multiple of 10 ns, which is 24.5 carrier periods, so the bench's parameter carrier_phase is the carrier's phase at each edge; 0 deg means the carrier rising through zero as the edge starts.

We raise EN a second time at 410 ns because Cb holds its charge while the amplifier is off. After the first fall, X and Cb float between an open M1 and an open M2, and Cb (node xdut.xtank.mid) stays at 0.33 to 0.44 V over the gap, depending on the corner and phase, with no decay that we can see in 230 ns. By 410 ns the switched rail of rf_input has fallen to about 10 mV, so the second rise also starts rf_input from a discharged rail.

The table comes from `make phases`, run on 2026-12-22 on the tree of commit 1df4129: the enable bench at ss_cold and ff_cold at 1.3 V, eight carrier phases, one thread a run and two runs at once, 25 minutes in all. We read the same run folders again with `python3 -m belpae.phases --post-only` at commit 9bbd8a2 to add the column of X's lowest voltage; the later commit adds measures to the bench and changes no simulated line. Each row is the largest terminal-pair voltage of any sg13_lv and any sg13_hv device in a window, from each edge to the next edge or 150 ns after it, and in the steady state of the 150 ns before the first fall. Device names are under xdut.

| Phase (deg) | Edge | Corner | lv_max_v | hv_max_v | Worst lv device, pair | Worst hv device, pair | Lowest X (mV) |
|---|---|---|---|---|---|---|---|
| 0 | rise from 30 ns | ff_cold | 1.3556 | 2.9692 | xcore.xmp dg at 179.72 ns | xcore.xm2 ds at 52.71 ns | -50.3 |
| 45 | rise from 30 ns | ff_cold | 1.3556 | 2.9666 | xcore.xmp dg at 179.67 ns | xcore.xm2 ds at 52.67 ns | -51.9 |
| 90 | rise from 30 ns | ff_cold | 1.3556 | 2.9680 | xcore.xmp dg at 179.21 ns | xcore.xm2 ds at 52.61 ns | -53.9 |
| 135 | rise from 30 ns | ff_cold | 1.3556 | 2.9677 | xcore.xmp dg at 179.97 ns | xcore.xm2 ds at 52.56 ns | -51.3 |
| 180 | rise from 30 ns | ff_cold | 1.3556 | 2.9680 | xcore.xmp dg at 179.92 ns | xcore.xm2 ds at 52.51 ns | -47.0 |
| 225 | rise from 30 ns | ff_cold | 1.3556 | 2.9680 | xcore.xmp dg at 179.87 ns | xcore.xm2 ds at 52.46 ns | -47.9 |
| 270 | rise from 30 ns | ff_cold | 1.3556 | 2.9678 | xcore.xmp dg at 179.82 ns | xcore.xm2 ds at 52.41 ns | -48.8 |
| 315 | rise from 30 ns | ff_cold | 1.3556 | 2.9675 | xcore.xmp dg at 179.77 ns | xcore.xm2 ds at 52.36 ns | -49.5 |
| 0 | rise from 30 ns | ss_cold | 1.3752 | 2.6953 | xcore.xmp ds at 172.45 ns | xcore.xm2 ds at 85.43 ns | -46.1 |
| 45 | rise from 30 ns | ss_cold | 1.3752 | 2.6951 | xcore.xmp ds at 171.18 ns | xcore.xm2 ds at 85.38 ns | -46.2 |
| 90 | rise from 30 ns | ss_cold | 1.3752 | 2.6953 | xcore.xmp ds at 171.12 ns | xcore.xm2 ds at 85.74 ns | -46.3 |
| 135 | rise from 30 ns | ss_cold | 1.3752 | 2.6951 | xcore.xmp ds at 171.07 ns | xcore.xm2 ds at 85.28 ns | -46.2 |
| 180 | rise from 30 ns | ss_cold | 1.3752 | 2.6954 | xcore.xmp dg at 143.64 ns | xcore.xm2 ds at 85.63 ns | -46.2 |
| 225 | rise from 30 ns | ss_cold | 1.3752 | 2.6953 | xcore.xmp ds at 173.42 ns | xcore.xm2 ds at 85.58 ns | -46.4 |
| 270 | rise from 30 ns | ss_cold | 1.3752 | 2.6951 | xcore.xmp ds at 172.96 ns | xcore.xm2 ds at 85.53 ns | -46.5 |
| 315 | rise from 30 ns | ss_cold | 1.3752 | 2.6952 | xcore.xmp ds at 172.50 ns | xcore.xm2 ds at 85.48 ns | -46.5 |
| 0 | steady from 180 ns | ff_cold | 1.3556 | 2.8333 | xcore.xmp dg at 329.92 ns | xcore.xm2 ds at 329.86 ns | +18.0 |
| 45 | steady from 180 ns | ff_cold | 1.3556 | 2.8333 | xcore.xmp dg at 329.87 ns | xcore.xm2 ds at 329.81 ns | +18.0 |
| 90 | steady from 180 ns | ff_cold | 1.3556 | 2.8333 | xcore.xmp dg at 329.41 ns | xcore.xm2 ds at 329.35 ns | +18.0 |
| 135 | steady from 180 ns | ff_cold | 1.3556 | 2.8333 | xcore.xmp dg at 329.36 ns | xcore.xm2 ds at 329.30 ns | +18.0 |
| 180 | steady from 180 ns | ff_cold | 1.3556 | 2.8333 | xcore.xmp dg at 329.31 ns | xcore.xm2 ds at 329.25 ns | +18.0 |
| 225 | steady from 180 ns | ff_cold | 1.3556 | 2.8333 | xcore.xmp dg at 329.26 ns | xcore.xm2 ds at 329.20 ns | +18.0 |
| 270 | steady from 180 ns | ff_cold | 1.3556 | 2.8333 | xcore.xmp dg at 329.21 ns | xcore.xm2 ds at 329.97 ns | +18.0 |
| 315 | steady from 180 ns | ff_cold | 1.3556 | 2.8333 | xcore.xmp dg at 329.97 ns | xcore.xm2 ds at 329.91 ns | +18.0 |
| 0 | steady from 180 ns | ss_cold | 1.3754 | 2.6137 | xcore.xmp ds at 329.59 ns | xcore.xm2 ds at 180.13 ns | +20.6 |
| 45 | steady from 180 ns | ss_cold | 1.3754 | 2.6138 | xcore.xmp ds at 327.50 ns | xcore.xm2 ds at 180.08 ns | +20.7 |
| 90 | steady from 180 ns | ss_cold | 1.3754 | 2.6138 | xcore.xmp ds at 322.96 ns | xcore.xm2 ds at 180.03 ns | +20.7 |
| 135 | steady from 180 ns | ss_cold | 1.3754 | 2.6137 | xcore.xmp ds at 329.44 ns | xcore.xm2 ds at 180.38 ns | +20.7 |
| 180 | steady from 180 ns | ss_cold | 1.3754 | 2.6137 | xcore.xmp ds at 294.70 ns | xcore.xm2 ds at 180.33 ns | +20.6 |
| 225 | steady from 180 ns | ss_cold | 1.3754 | 2.6137 | xcore.xmp ds at 279.54 ns | xcore.xm2 ds at 180.28 ns | +20.6 |
| 270 | steady from 180 ns | ss_cold | 1.3754 | 2.6137 | xcore.xmp ds at 301.94 ns | xcore.xm2 ds at 180.23 ns | +20.7 |
| 315 | steady from 180 ns | ss_cold | 1.3754 | 2.6137 | xcore.xmp ds at 296.18 ns | xcore.xm2 ds at 180.18 ns | +20.7 |
| 0 | fall from 330 ns | ff_cold | 1.3520 | 2.8379 | xcore.xmp dg at 330.33 ns | xbias.xmnh ds at 330.19 ns | +18.4 |
| 45 | fall from 330 ns | ff_cold | 1.3543 | 2.8418 | xcore.xmp dg at 330.28 ns | xbias.xmnh ds at 330.19 ns | +17.2 |
| 90 | fall from 330 ns | ff_cold | 1.3551 | 2.8403 | xcore.xmp dg at 330.23 ns | xbias.xmnh ds at 330.19 ns | +17.4 |
| 135 | fall from 330 ns | ff_cold | 1.3554 | 2.8476 | xcore.xmp dg at 330.18 ns | xcore.xm2 ds at 330.52 ns | +18.3 |
| 180 | fall from 330 ns | ff_cold | 1.3554 | 2.8591 | xcore.xmp dg at 330.13 ns | xcore.xm2 ds at 330.47 ns | +18.5 |
| 225 | fall from 330 ns | ff_cold | 1.3555 | 2.8477 | xcore.xmp dg at 330.07 ns | xcore.xm2 ds at 330.43 ns | +18.2 |
| 270 | fall from 330 ns | ff_cold | 1.3555 | 2.8353 | xcore.xmp dg at 330.02 ns | xbias.xmnh ds at 330.19 ns | +18.2 |
| 315 | fall from 330 ns | ff_cold | 1.3490 | 2.8357 | xcore.xmn ds at 330.55 ns | xbias.xmnh ds at 330.19 ns | +18.0 |
| 0 | fall from 330 ns | ss_cold | 1.3755 | 2.6076 | xcore.xmp ds at 330.00 ns | xcore.xm2 ds at 330.33 ns | +20.8 |
| 45 | fall from 330 ns | ss_cold | 1.3746 | 2.6145 | xcore.xmp ds at 330.36 ns | xcore.xm2 ds at 330.69 ns | +20.7 |
| 90 | fall from 330 ns | ss_cold | 1.3750 | 2.6194 | xcore.xmp dg at 330.27 ns | xcore.xm2 ds at 330.64 ns | +21.1 |
| 135 | fall from 330 ns | ss_cold | 1.3751 | 2.6190 | xcore.xmp dg at 330.22 ns | xcore.xm2 ds at 330.59 ns | +21.4 |
| 180 | fall from 330 ns | ss_cold | 1.3751 | 2.6158 | xcore.xmp dg at 330.17 ns | xcore.xm2 ds at 330.54 ns | +21.4 |
| 225 | fall from 330 ns | ss_cold | 1.3751 | 2.6124 | xcore.xmp ds at 330.16 ns | xcore.xm2 ds at 330.49 ns | +21.0 |
| 270 | fall from 330 ns | ss_cold | 1.3754 | 2.6077 | xcore.xmp ds at 330.10 ns | xcore.xm2 ds at 330.03 ns | +21.0 |
| 315 | fall from 330 ns | ss_cold | 1.3753 | 2.6046 | xcore.xmp ds at 330.05 ns | xcore.xm2 ds at 330.39 ns | +20.8 |
| 0 | rise again from 410 ns | ff_cold | 1.3556 | 2.9747 | xcore.xmp dg at 559.72 ns | xcore.xm2 ds at 429.45 ns | +11.6 |
| 45 | rise again from 410 ns | ff_cold | 1.3556 | 2.9733 | xcore.xmp dg at 559.26 ns | xcore.xm2 ds at 429.40 ns | +11.1 |
| 90 | rise again from 410 ns | ff_cold | 1.3556 | 2.9729 | xcore.xmp dg at 559.21 ns | xcore.xm2 ds at 429.35 ns | +9.1 |
| 135 | rise again from 410 ns | ff_cold | 1.3556 | 2.9746 | xcore.xmp dg at 559.97 ns | xcore.xm2 ds at 429.30 ns | +10.2 |
| 180 | rise again from 410 ns | ff_cold | 1.3556 | 2.9746 | xcore.xmp dg at 559.92 ns | xcore.xm2 ds at 429.25 ns | +8.6 |
| 225 | rise again from 410 ns | ff_cold | 1.3556 | 2.9736 | xcore.xmp dg at 559.87 ns | xcore.xm2 ds at 429.20 ns | +8.9 |
| 270 | rise again from 410 ns | ff_cold | 1.3556 | 2.9745 | xcore.xmp dg at 559.82 ns | xcore.xm2 ds at 429.55 ns | +9.3 |
| 315 | rise again from 410 ns | ff_cold | 1.3556 | 2.9743 | xcore.xmp dg at 559.77 ns | xcore.xm2 ds at 429.50 ns | +11.0 |
| 0 | rise again from 410 ns | ss_cold | 1.3752 | 2.6933 | xcore.xmp ds at 554.90 ns | xcore.xm2 ds at 461.75 ns | +0.2 |
| 45 | rise again from 410 ns | ss_cold | 1.3752 | 2.6933 | xcore.xmp ds at 554.44 ns | xcore.xm2 ds at 461.70 ns | +0.4 |
| 90 | rise again from 410 ns | ss_cold | 1.3752 | 2.6932 | xcore.xmp dg at 536.40 ns | xcore.xm2 ds at 461.65 ns | +0.3 |
| 135 | rise again from 410 ns | ss_cold | 1.3752 | 2.6931 | xcore.xmp dg at 522.88 ns | xcore.xm2 ds at 461.60 ns | +0.7 |
| 180 | rise again from 410 ns | ss_cold | 1.3752 | 2.6931 | xcore.xmp dg at 536.29 ns | xcore.xm2 ds at 461.55 ns | +0.8 |
| 225 | rise again from 410 ns | ss_cold | 1.3752 | 2.6930 | xcore.xmp ds at 553.83 ns | xcore.xm2 ds at 461.50 ns | +0.7 |
| 270 | rise again from 410 ns | ss_cold | 1.3752 | 2.6934 | xcore.xmp ds at 553.78 ns | xcore.xm2 ds at 461.86 ns | +0.7 |
| 315 | rise again from 410 ns | ss_cold | 1.3752 | 2.6935 | xcore.xmp dg at 536.14 ns | xcore.xm2 ds at 461.81 ns | +0.4 |

Results:

- The lv maximum is the steady state of pa_core's last inverter (XMP, 1.3754 V at ss_cold and 1.3556 V at ff_cold), and no edge raises it at any phase. The first taper PMOS reaches 1.3235 V gate to source at ss_cold as rf_input lets go of its output, against 1.3007 V in the steady state.
- X goes below VSS at the first rise, when Cb starts empty: 46 to 54 mV below at ss_cold and ff_cold. With Cb charged, the second rise keeps X above VSS at both corners. M1's gate to X peaks at the first rise, 1.3580 V at ss_cold and 1.3451 V at ff_cold, against 1.3493 V and 1.3231 V at the second rise, so a charged Cb is the milder case on the schematic.
- The hv maximum is M2's drain to source during turn-on. The second rise gives 2.9747 V at ff_cold against 2.9692 V for the first, and 0 deg is its worst phase by 1.8 mV; the bench runs at 0 deg. The fall edge peaks at 180 deg (2.8591 V at ff_cold), below the turn-on peak.
- At a rise the phase moves no stress figure by more than 3 mV, and X's floor by up to 7 mV. The phase matters most at the fall, by up to 24 mV of hv.

We ran the same sweep at ff_hot at 1.3 V (`python3 -m belpae.phases --corner ff_hot --out build/phases_ff_hot`, same tree, 13 minutes), because X falls lowest there. Over the eight phases:

| Edge | lv_max_v | hv_max_v | Worst lv device, pair | Worst hv device, pair | Lowest X (mV) | M1 gate to X (V) |
|---|---|---|---|---|---|---|
| rise from 30 ns | 1.3464 | 2.6861 to 2.6865 | xcore.xmp ds | xcore.xm2 ds | -72.8 to -73.2 | 1.3386 to 1.3388 |
| steady from 180 ns | 1.3464 | 2.6798 to 2.6799 | xcore.xmp ds | xcore.xm2 ds | +24.6 | 1.2662 |
| fall from 330 ns | 1.3447 to 1.3464 | 2.8875 to 2.8929 | xcore.xmp ds | xbias.xmnh ds | +24.1 to +25.1 | 1.2652 to 1.2778 |
| rise again from 410 ns | 1.3464 | 2.6847 to 2.6856 | xcore.xmp ds | xcore.xm2 ds | -29.6 to -30.5 | 1.3321 to 1.3324 |

At ff_hot too the first rise, from an empty Cb, takes X lowest, and M1's gate to X stays 61 mV under the lv limit.

Before the clamp of rf_input followed the header, the same first rise at ss_cold (a 50 ns copy of the bench, EN rising at 30 ns through 50 ohm) took the taper's input to -77 mV and the first taper PMOS to 1.3770 V gate to source at 135 deg, and above 1.34 V at three of eight phases, while the switched rail stood at 0.45 to 0.5 V. With the clamp on the header, the input's lowest value is -23 mV and the PMOS sees 1.3232 to 1.3235 V at all eight phases.

| Phase (deg) | First taper PMOS, gate to source, clamp on ENB (V) | Same, clamp on the header (V) |
|---|---|---|
| 0 | 1.3188 | 1.3234 |
| 45 | 1.3194 | 1.3232 |
| 90 | 1.3481 | 1.3235 |
| 135 | 1.3770 | 1.3233 |
| 180 | 1.3672 | 1.3233 |
| 225 | 1.3354 | 1.3235 |
| 270 | 1.3224 | 1.3232 |
| 315 | 1.3193 | 1.3234 |

## Four cases outside the corners

The specification's corners tie a slow process to a low battery and a fast process to a high supply, and move the passives only with the process. We ran the short benches in four cases that cross these: the ss process at -20 C with VBAT at 3.6 V and VDD at 1.1 V (ss_cold_vbat_3v6); the ff process at 85 C with VDD at 1.1 V and VBAT at 3.6 V (ff_hot_vdd_1v1); and the tt process at 1.2 V, 27 C and VBAT 3.3 V with the resistors and capacitors both at wcs (tt_passives_wcs) or both at bcs (tt_passives_bcs). The first two keep the res, cap and hbt corners of ss_cold and ff_hot. The runs come from `make crossings`, run on 2026-12-22 on the tree of commit 9b12b8c, in 4 minutes in all, with one thread a run and two runs at once. It adds the cases as corners to a copy of each configuration under build/crossings, and runs `signoff sim` once for each case, each with `--at temp` set to that case's temperature so that the off bench, whose row holds at 85 C, runs at the case's own temperature. pa_core is the layout drawn in Magic, extracted and with its parallel fingers merged, in the whole amplifier and in the core block bench; the other cells are their schematics. The benches are pa, idle, off and loop for the whole amplifier and rf_input, and the driver, bias and core block benches, with no mismatch samples. The table lists every figure that a bench prints with its unit in its name; the measures in between, such as edge times in seconds, stay in the run folders, build/crossings/CASE/GROUP/spec/BENCH/. A limit is given where a row holds at every corner. We leave out the stress rows, which hold at 1.3 V only, and the rows of the typical corner alone.

| Bench | Figure | ss_cold_vbat_3v6 | ff_hot_vdd_1v1 | tt_passives_wcs | tt_passives_bcs | Limit |
|---|---|---|---|---|---|---|
| pa | d_peak_v | 2.457 | 2.547 | 2.797 | 2.857 |  |
| pa | x_peak_v | 1.231 | 1.085 | 1.157 | 1.233 |  |
| pa | x_min_v | 0.05199 | 0.01785 | 0.01915 | 0.01856 |  |
| pa | vg2_v | 1.461 | 1.2 | 1.28 | 1.328 |  |
| pa | vddd_v | 1.1 | 1.1 | 1.2 | 1.2 |  |
| pa | d_turn_on_v | 0.8894 | 1.155 | 1.156 | 1.124 |  |
| pa | vddd_mw | 5.472 | 6.028 | 6.946 | 7.009 |  |
| pa | switch_mw | 4.224 | 5.602 | 5.731 | 5.391 |  |
| pa | pout_dbm | 10.1 | 10.41 | 11.47 | 11.46 | >= 8 |
| pa | de_pct | 52.32 | 49.47 | 52.38 | 53.1 | >= 40 |
| pa | pae_pct | 36.46 | 34.65 | 38.22 | 38.47 | >= 25 |
| pa | power_mw | 25.3 | 28.86 | 34.04 | 33.83 |  |
| pa | h2_dbc | -30.96 | -28.44 | -29.86 | -28.4 |  |
| idle | drive_v | 1.1 | 1.1 | 1.2 | 1.2 |  |
| idle | vddpa_ua | 1.351 | 2.444 | 1.598 | 1.342 | <= 10 |
| off | current_ua | 0.0007486 | 0.5069 | 0.01183 | 0.01185 | <= 2 |
| off | vddpa_ua | 1.535e-07 | 0.0163 | 7.259e-05 | 7.259e-05 |  |
| off | vddd_ua | 0.0006485 | 0.4893 | 0.01166 | 0.01168 |  |
| off | vbat_ua | 9.987e-05 | 0.001312 | 9.674e-05 | 9.674e-05 |  |
| loop | phase_margin_deg | 72.14 | 78.43 | 81.04 | 76.35 | >= 60 |
| loop | crossover_mhz | 168.7 | 394.2 | 223.9 | 366.2 |  |
| loop | loop_gain_db | 24 | 22.29 | 23.42 | 23.32 |  |
| driver | rest_v | 0.4852 | 0.4763 | 0.5208 | 0.5219 |  |
| driver | rest_out_v | 1.1 | 1.1 | 1.2 | 1.2 |  |
| driver | rest_out_min_v | -0.005188 | -0.002074 | -0.002978 | -0.003766 |  |
| driver | rest_input_max_v | 0.8218 | 0.5857 | 0.8179 | 0.7564 |  |
| driver | driver_off_current_na | 0.5615 | 156.5 | 7.015 | 7.014 |  |
| driver | load_off_current_na | 0.0193 | 632.8 | 8.005 | 8.005 |  |
| driver | rest_input_v | 0.4852 | 0.4763 | 0.5208 | 0.5219 |  |
| driver | rest_current_ua | 23.94 | 217.4 | 151.2 | 153.8 |  |
| driver | rest_input_current_ua | 19.59 | 156.3 | 112.5 | 114.7 |  |
| driver | settle_ns | 35.24 | 19.81 | 26.69 | 15.72 |  |
| driver | rise_ps | 141.3 | 117.3 | 118.6 | 118.7 |  |
| driver | fall_ps | 118.3 | 82.18 | 64.75 | 67.49 |  |
| driver | duty_pct | 44.66 | 46.31 | 46.26 | 46.6 |  |
| driver | gate_duty_pct | 59.28 | 56.21 | 56.31 | 55.88 |  |
| driver | input_current_ma | 0.1102 | 0.1359 | 0.1297 | 0.1354 |  |
| driver | taper_current_ma | 1.661 | 2.116 | 2.216 | 2.221 |  |
| driver | driver_current_ma | 1.772 | 2.252 | 2.346 | 2.356 |  |
| driver | load_current_ma | 3.616 | 3.146 | 3.983 | 3.377 |  |
| driver | vddd_power_mw | 5.926 | 5.938 | 7.595 | 6.88 |  |
| driver | input_lv_max_v | 1.126 | 1.118 | 1.213 | 1.214 |  |
| driver | taper_lv_max_v | 1.173 | 1.127 | 1.237 | 1.236 |  |
| driver | trip_margin_v | 0.05891 | 0.07532 | 0.07585 | 0.07568 |  |
| bias | vg2_v | 1.468 | 1.203 | 1.288 | 1.333 |  |
| bias | vth_m2_v | 0.7049 | 0.4875 | 0.6039 | 0.6039 |  |
| bias | vov_v | 0.7629 | 0.7155 | 0.6844 | 0.7292 |  |
| bias | vg2_rise_10_90_ns | 72.51 | 36.32 | 37.43 | 34.22 |  |
| bias | vg2_tau_ns | 66.76 | 32.39 | 33.25 | 30.72 |  |
| bias | vg2_settle_2pct_ns | 100.5 | 52.53 | 57.2 | 53.44 |  |
| bias | vg2_peak_v | 1.477 | 1.203 | 1.288 | 1.333 |  |
| bias | vg2_rth_kohm | 0.7302 | 0.4733 | 0.7615 | 0.5865 |  |
| bias | vg2_small_tau_ns | 40.86 | 22.05 | 42.86 | 27.37 |  |
| bias | vg2_fall_ns | 7.093 | 3.074 | 3.39 | 3.031 |  |
| bias | ivbat_enabled_ua | 70.51 | 158.2 | 95.71 | 121.4 |  |
| bias | ivbat_disabled_ua | 0.006083 | 0.00221 | 0.00515 | 0.0009629 |  |
| bias | ivddd_disabled_ua | -0.004399 | 0.0517 | -0.0005557 | 0.003812 |  |
| bias | hv_max_v | 3.155 | 3.093 | 2.696 | 2.694 |  |
| bias | lv_max_v | 1.13 | 1.118 | 1.223 | 1.223 |  |
| core | ron_ohm | 3.048 | 3.276 | 2.93 | 2.93 | <= 4.5 |
| core | cd0_pf | 6.817 | 7.142 | 7.015 | 7.015 |  |
| core | cd3_pf | 1.242 | 1.237 | 1.241 | 1.241 |  |
| core | cx_pf | 4.529 | 4.636 | 4.621 | 4.621 |  |

Results:

- No figure fails its limit. The closest to its limit is the drain efficiency of the fast case at 1.1 V, 49.5 % against 40 %, where the PAE is also lowest, 34.7 % against 25 %. The output power is lowest in the slow case, 10.10 dBm against 8 dBm.
- `signoff sim` exits with 1 on the amplifier group of ss_cold_vbat_3v6, because its check of unit prefixes takes an off current of 0.75 nA for a figure misprinted in uA. The value is what the bench measures, with all rails at -20 C, and it meets its 2 uA limit.
- The disabled current is largest in the fast hot case, 0.51 uA, of which 0.49 uA comes from VDDD. On the driver block bench in the same case, the input stage, the taper and the last inverter leak 0.79 uA between them with EN low.
- A battery at 3.6 V on the slow corner raises VG2 to 1.46 V and the bias cell's largest hv terminal pair to 3.155 V at VDD 1.1 V, against 2.70 V at tt. The stress rows that bound it (3.6 V) are judged at 1.3 V only, so we don't judge it here.
- The passives corners move Ron and the capacitances of pa_core by nothing that four digits show, because the drawn core holds only transistors and wire capacitance. They move the loop's crossover, 224 MHz at wcs and 366 MHz at bcs, with a phase margin of 81 and 76 deg.
- The typical-only stretch rows that `signoff sim` also printed are not judged here: the PAE stays below 40 % in all four cases, and the second harmonic is -28.4 dBc in the fast case and with bcs passives, above the stretch bound of -30 dBc.

Not run in these cases: the enable bench and its stress rows, the band bench, and the mismatch samples.
