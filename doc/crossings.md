# Crossings

## Enable edges

The enable bench keeps the 0 dBm carrier on throughout and drives EN through 50 ohm with 100 ps edges. EN rises at 30 ns, falls at 330 ns and rises again at 410 ns. Every edge starts on an odd multiple of 10 ns, which is 24.5 carrier periods, so the bench's parameter carrier_phase is the carrier's phase at each edge, and 0 deg means the carrier rising through zero as the edge starts.

We raise EN a second time at 410 ns because Cb holds its charge while the amplifier is off. After the first fall, X and Cb float between an open M1 and an open M2, and Cb (node xdut.xtank.mid) holds 0.34 to 0.43 V at the second rise, with no decay that we can see. By 410 ns the switched rail of rf_input has fallen to about 10 mV, so the second rise also starts rf_input from a discharged rail.

The table comes from `make phases`, run on 2026-12-22 on the tree of commit 0af35cd with pa_core's extracted netlist taken as sign-off takes it, six runs at once, 12 minutes in all. pa_core is its Magic layout, extracted with its parallel fingers merged, so its devices carry Magic's names (x4 is the last inverter's PMOS and x0 is M2), and the other cells are their schematics. The tank is Lx 1.7 nH with Cb 25 pF. The sweep covers ss_cold and ff_cold at 1.3 V and eight carrier phases. Each row is the largest terminal-pair voltage of any sg13_lv and any sg13_hv device in a window, from each edge to the next edge or 150 ns after it, and in the steady state of the 150 ns before the first fall. Device names are under xdut.

| Phase (deg) | Edge | Corner | lv_max_v | hv_max_v | Worst lv device, pair | Worst hv device, pair | Lowest X (mV) |
|---|---|---|---|---|---|---|---|
| 0 | rise from 30 ns | ff_cold | 1.3523 | 2.7428 | xcore.x4 ds at 67.48 ns | xcore.x0 ds at 52.31 ns | -66.8 |
| 45 | rise from 30 ns | ff_cold | 1.3523 | 2.7421 | xcore.x4 ds at 73.55 ns | xcore.x0 ds at 52.26 ns | -67.6 |
| 90 | rise from 30 ns | ff_cold | 1.3523 | 2.7411 | xcore.x4 ds at 73.50 ns | xcore.x0 ds at 52.20 ns | -68.5 |
| 135 | rise from 30 ns | ff_cold | 1.3523 | 2.7413 | xcore.x4 ds at 69.37 ns | xcore.x0 ds at 52.15 ns | -69.1 |
| 180 | rise from 30 ns | ff_cold | 1.3523 | 2.7434 | xcore.x4 ds at 68.50 ns | xcore.x0 ds at 52.10 ns | -63.7 |
| 225 | rise from 30 ns | ff_cold | 1.3523 | 2.7416 | xcore.x4 ds at 69.27 ns | xcore.x0 ds at 52.06 ns | -64.2 |
| 270 | rise from 30 ns | ff_cold | 1.3523 | 2.7431 | xcore.x4 ds at 68.40 ns | xcore.x0 ds at 52.00 ns | -65.1 |
| 315 | rise from 30 ns | ff_cold | 1.3523 | 2.7419 | xcore.x4 ds at 71.61 ns | xcore.x0 ds at 52.36 ns | -65.9 |
| 0 | rise from 30 ns | ss_cold | 1.3767 | 2.4854 | xcore.x4 ds at 132.44 ns | xcore.x0 ds at 84.21 ns | -71.8 |
| 45 | rise from 30 ns | ss_cold | 1.3767 | 2.4860 | xcore.x4 ds at 131.16 ns | xcore.x0 ds at 83.75 ns | -71.7 |
| 90 | rise from 30 ns | ss_cold | 1.3767 | 2.4861 | xcore.x4 ds at 131.11 ns | xcore.x0 ds at 84.11 ns | -71.6 |
| 135 | rise from 30 ns | ss_cold | 1.3767 | 2.4860 | xcore.x4 ds at 131.47 ns | xcore.x0 ds at 84.06 ns | -71.4 |
| 180 | rise from 30 ns | ss_cold | 1.3767 | 2.4863 | xcore.x4 ds at 131.01 ns | xcore.x0 ds at 84.01 ns | -71.6 |
| 225 | rise from 30 ns | ss_cold | 1.3767 | 2.4847 | xcore.x4 ds at 130.96 ns | xcore.x0 ds at 84.36 ns | -71.5 |
| 270 | rise from 30 ns | ss_cold | 1.3767 | 2.4849 | xcore.x4 ds at 130.91 ns | xcore.x0 ds at 84.31 ns | -71.6 |
| 315 | rise from 30 ns | ss_cold | 1.3767 | 2.4853 | xcore.x4 ds at 130.86 ns | xcore.x0 ds at 84.26 ns | -71.6 |
| 0 | steady from 180 ns | ff_cold | 1.3521 | 2.5626 | xcore.x4 ds at 187.48 ns | xcore.x0 ds at 320.07 ns | +14.1 |
| 45 | steady from 180 ns | ff_cold | 1.3521 | 2.5626 | xcore.x4 ds at 271.51 ns | xcore.x0 ds at 223.69 ns | +14.1 |
| 90 | steady from 180 ns | ff_cold | 1.3521 | 2.5625 | xcore.x4 ds at 222.89 ns | xcore.x0 ds at 320.79 ns | +14.1 |
| 135 | steady from 180 ns | ff_cold | 1.3521 | 2.5626 | xcore.x4 ds at 269.37 ns | xcore.x0 ds at 281.96 ns | +14.1 |
| 180 | steady from 180 ns | ff_cold | 1.3521 | 2.5626 | xcore.x4 ds at 252.18 ns | xcore.x0 ds at 271.70 ns | +14.1 |
| 225 | steady from 180 ns | ff_cold | 1.3521 | 2.5626 | xcore.x4 ds at 304.78 ns | xcore.x0 ds at 316.96 ns | +14.1 |
| 270 | steady from 180 ns | ff_cold | 1.3521 | 2.5626 | xcore.x4 ds at 246.77 ns | xcore.x0 ds at 259.77 ns | +14.1 |
| 315 | steady from 180 ns | ff_cold | 1.3521 | 2.5626 | xcore.x4 ds at 301.41 ns | xcore.x0 ds at 254.00 ns | +14.1 |
| 0 | steady from 180 ns | ss_cold | 1.3767 | 2.3578 | xcore.x4 ds at 321.42 ns | xcore.x0 ds at 190.75 ns | +26.9 |
| 45 | steady from 180 ns | ss_cold | 1.3767 | 2.3577 | xcore.x4 ds at 202.59 ns | xcore.x0 ds at 190.29 ns | +26.9 |
| 90 | steady from 180 ns | ss_cold | 1.3767 | 2.3576 | xcore.x4 ds at 189.89 ns | xcore.x0 ds at 190.24 ns | +26.9 |
| 135 | steady from 180 ns | ss_cold | 1.3767 | 2.3589 | xcore.x4 ds at 180.04 ns | xcore.x0 ds at 180.80 ns | +26.9 |
| 180 | steady from 180 ns | ss_cold | 1.3767 | 2.3577 | xcore.x4 ds at 300.81 ns | xcore.x0 ds at 190.95 ns | +26.9 |
| 225 | steady from 180 ns | ss_cold | 1.3767 | 2.3588 | xcore.x4 ds at 199.94 ns | xcore.x0 ds at 180.29 ns | +26.9 |
| 270 | steady from 180 ns | ss_cold | 1.3767 | 2.3578 | xcore.x4 ds at 204.38 ns | xcore.x0 ds at 190.04 ns | +26.9 |
| 315 | steady from 180 ns | ss_cold | 1.3767 | 2.3577 | xcore.x4 ds at 315.76 ns | xcore.x0 ds at 185.09 ns | +26.9 |
| 0 | fall from 330 ns | ff_cold | 1.3523 | 2.8376 | xcore.x4 ds at 330.34 ns | xbias.xmnh ds at 330.19 ns | +12.5 |
| 45 | fall from 330 ns | ff_cold | 1.3521 | 2.8416 | xcore.x4 ds at 330.29 ns | xbias.xmnh ds at 330.19 ns | +12.1 |
| 90 | fall from 330 ns | ff_cold | 1.3516 | 2.8405 | xcore.x4 ds at 330.24 ns | xbias.xmnh ds at 330.19 ns | +12.9 |
| 135 | fall from 330 ns | ff_cold | 1.3519 | 2.8377 | xcore.x4 ds at 330.19 ns | xbias.xmnh ds at 330.19 ns | +14.2 |
| 180 | fall from 330 ns | ff_cold | 1.3520 | 2.8355 | xcore.x4 ds at 330.14 ns | xbias.xmnh ds at 330.19 ns | +14.6 |
| 225 | fall from 330 ns | ff_cold | 1.3519 | 2.8350 | xcore.x4 ds at 330.08 ns | xbias.xmnh ds at 330.19 ns | +14.1 |
| 270 | fall from 330 ns | ff_cold | 1.3520 | 2.8355 | xcore.x4 ds at 330.03 ns | xbias.xmnh ds at 330.19 ns | +14.2 |
| 315 | fall from 330 ns | ff_cold | 1.3515 | 2.8354 | xcore.x4 ds at 330.40 ns | xbias.xmnh ds at 330.19 ns | +14.2 |
| 0 | fall from 330 ns | ss_cold | 1.3769 | 2.3686 | xcore.x4 ds at 330.40 ns | xcore.x0 ds at 330.74 ns | +25.9 |
| 45 | fall from 330 ns | ss_cold | 1.3767 | 2.3740 | xcore.x4 ds at 330.35 ns | xcore.x0 ds at 330.70 ns | +26.1 |
| 90 | fall from 330 ns | ss_cold | 1.3767 | 2.3746 | xcore.x4 ds at 330.30 ns | xcore.x0 ds at 330.65 ns | +26.7 |
| 135 | fall from 330 ns | ss_cold | 1.3788 | 2.3685 | xcore.x4 ds at 330.67 ns | xcore.x0 ds at 330.60 ns | +27.3 |
| 180 | fall from 330 ns | ss_cold | 1.3790 | 2.3584 | xcore.x4 ds at 330.61 ns | xcore.x0 ds at 330.55 ns | +27.5 |
| 225 | fall from 330 ns | ss_cold | 1.3783 | 2.3566 | xcore.x4 ds at 330.56 ns | xcore.x0 ds at 330.49 ns | +27.1 |
| 270 | fall from 330 ns | ss_cold | 1.3779 | 2.3527 | xcore.x4 ds at 330.50 ns | xcore.x0 ds at 330.44 ns | +26.3 |
| 315 | fall from 330 ns | ss_cold | 1.3772 | 2.3605 | xcore.x4 ds at 330.45 ns | xcore.x0 ds at 330.79 ns | +25.9 |
| 0 | rise again from 410 ns | ff_cold | 1.3523 | 2.7446 | xcore.x4 ds at 447.07 ns | xcore.x0 ds at 429.05 ns | +1.7 |
| 45 | rise again from 410 ns | ff_cold | 1.3523 | 2.7476 | xcore.x4 ds at 445.39 ns | xcore.x0 ds at 428.99 ns | +2.0 |
| 90 | rise again from 410 ns | ff_cold | 1.3523 | 2.7474 | xcore.x4 ds at 445.75 ns | xcore.x0 ds at 428.94 ns | +2.5 |
| 135 | rise again from 410 ns | ff_cold | 1.3523 | 2.7484 | xcore.x4 ds at 444.88 ns | xcore.x0 ds at 428.89 ns | +3.5 |
| 180 | rise again from 410 ns | ff_cold | 1.3522 | 2.7445 | xcore.x4 ds at 444.42 ns | xcore.x0 ds at 429.25 ns | +0.5 |
| 225 | rise again from 410 ns | ff_cold | 1.3523 | 2.7472 | xcore.x4 ds at 447.23 ns | xcore.x0 ds at 429.20 ns | -0.4 |
| 270 | rise again from 410 ns | ff_cold | 1.3523 | 2.7450 | xcore.x4 ds at 444.32 ns | xcore.x0 ds at 429.15 ns | +0.8 |
| 315 | rise again from 410 ns | ff_cold | 1.3523 | 2.7458 | xcore.x4 ds at 445.90 ns | xcore.x0 ds at 429.09 ns | +1.4 |
| 0 | rise again from 410 ns | ss_cold | 1.3767 | 2.4837 | xcore.x4 ds at 512.85 ns | xcore.x0 ds at 460.54 ns | -17.3 |
| 45 | rise again from 410 ns | ss_cold | 1.3767 | 2.4850 | xcore.x4 ds at 513.21 ns | xcore.x0 ds at 460.08 ns | -17.3 |
| 90 | rise again from 410 ns | ss_cold | 1.3767 | 2.4848 | xcore.x4 ds at 513.15 ns | xcore.x0 ds at 460.03 ns | -17.5 |
| 135 | rise again from 410 ns | ss_cold | 1.3767 | 2.4844 | xcore.x4 ds at 513.10 ns | xcore.x0 ds at 460.39 ns | -17.0 |
| 180 | rise again from 410 ns | ss_cold | 1.3767 | 2.4850 | xcore.x4 ds at 513.05 ns | xcore.x0 ds at 459.93 ns | -16.7 |
| 225 | rise again from 410 ns | ss_cold | 1.3767 | 2.4846 | xcore.x4 ds at 513.00 ns | xcore.x0 ds at 460.28 ns | -16.9 |
| 270 | rise again from 410 ns | ss_cold | 1.3767 | 2.4848 | xcore.x4 ds at 515.81 ns | xcore.x0 ds at 460.23 ns | -17.2 |
| 315 | rise again from 410 ns | ss_cold | 1.3767 | 2.4842 | xcore.x4 ds at 512.90 ns | xcore.x0 ds at 459.77 ns | -17.3 |

Results:

- The lv maximum is pa_core's last inverter PMOS, drain to source. It is 1.3767 V in the steady state at ss_cold and reaches 1.3790 V at the fall at 180 deg, 21 mV under the limit, and 1.3523 V at ff_cold at every edge.
- X goes below VSS at the first rise, when Cb starts empty, by 64 to 72 mV at both corners. With Cb charged, the second rise takes X to 17 mV below VSS at ss_cold and keeps it within 1 mV of VSS at ff_cold. M1's gate to X peaks at 1.3297 V at ss_cold and 1.3229 V at ff_cold (the bench's gate_to_x_peak_v, over the whole run).
- The hv maximum is the bias cell's MNH at the fall at ff_cold, 2.8416 V at 45 deg. M2's drain to source peaks at turn-on, 2.7484 V at ff_cold at the second rise against 2.7434 V at the first, so a charged Cb is the harder case for M2 by 5 mV.
- Turn-on takes 50.0 to 50.4 ns at ss_cold and 20.8 to 21.2 ns at ff_cold at 1.3 V. At a rise the phase moves no stress figure by more than 4 mV.
- The enable bench runs at 180 deg, the phase of the largest lv figure.

Earlier runs, on the tree of commit 9bbd8a2 with pa_core's schematic and the first tank (Lx 1.31 nH, Cb 15 pF), also swept ff_hot at 1.3 V (`python3 -m belpae.phases --corner ff_hot --out build/phases_ff_hot`, 13 minutes), because X fell lowest there. Over the eight phases:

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

The specification's corners tie a slow process to a low battery and a fast process to a high supply, and move the passives only with the process. We ran the short benches in four cases that cross these: the ss process at -20 C with VBAT at 3.6 V and VDD at 1.1 V (ss_cold_vbat_3v6); the ff process at 85 C with VDD at 1.1 V and VBAT at 3.6 V (ff_hot_vdd_1v1); and the tt process at 1.2 V, 27 C and VBAT 3.3 V with the resistors and capacitors both at wcs (tt_passives_wcs) or both at bcs (tt_passives_bcs). The first two keep the res, cap and hbt corners of ss_cold and ff_hot. The runs come from `make crossings`, run on 2026-12-22 on the tree of commit 0aa5cf2 (pa_core with D and X apart on its metals, Lx 1.7 nH, Cb 25 pF), in 4 minutes in all, with one thread a run and two runs at once. It adds the cases as corners to a copy of each configuration under build/crossings, and runs `signoff sim` once for each case, each with `--at temp` set to that case's temperature so that the off bench, whose row holds at 85 C, runs at the case's own temperature. pa_core is the layout drawn in Magic, extracted and with its parallel fingers merged, in the whole amplifier and in the core block bench; the other cells are their schematics. The benches are pa, idle, off and loop for the whole amplifier and rf_input, and the driver, bias and core block benches, with no mismatch samples. The table lists every figure that a bench prints with its unit in its name; the measures in between, such as edge times in seconds, stay in the run folders, build/crossings/CASE/GROUP/spec/BENCH/. A limit is given where a row holds at every corner. We leave out the stress rows, which hold at 1.3 V only, and the rows of the typical corner alone.

| Bench | Figure | ss_cold_vbat_3v6 | ff_hot_vdd_1v1 | tt_passives_wcs | tt_passives_bcs | Limit |
|---|---|---|---|---|---|---|
| pa | d_peak_v | 2.71 | 2.834 | 3.12 | 3.211 |  |
| pa | x_peak_v | 1.106 | 0.9514 | 0.9981 | 1.075 |  |
| pa | x_min_v | 0.05766 | 0.02692 | 0.02834 | 0.029 |  |
| pa | vg2_v | 1.46 | 1.2 | 1.28 | 1.328 |  |
| pa | vddd_v | 1.1 | 1.1 | 1.2 | 1.2 |  |
| pa | d_turn_on_v | 0.6315 | 0.7115 | 0.6984 | 0.6338 |  |
| pa | vddd_mw | 5.368 | 5.848 | 6.721 | 6.779 |  |
| pa | switch_mw | 4.599 | 5.754 | 5.985 | 5.563 |  |
| pa | pout_dbm | 10.44 | 10.74 | 11.82 | 11.84 | >= 8 |
| pa | de_pct | 52.3 | 50.04 | 52.74 | 53.6 | >= 40 |
| pa | pae_pct | 37.54 | 36.04 | 39.59 | 39.98 | >= 25 |
| pa | power_mw | 26.81 | 30.15 | 35.93 | 35.68 |  |
| pa | h2_dbc | -27.82 | -25.75 | -26.92 | -25.5 |  |
| idle | drive_v | 1.1 | 1.1 | 1.2 | 1.2 |  |
| idle | vddpa_ua | 1.349 | 2.432 | 1.595 | 1.339 | <= 10 |
| off | current_ua | 0.0007486 | 0.5069 | 0.01183 | 0.01185 | <= 2 |
| off | vddpa_ua | 1.53e-07 | 0.0163 | 7.259e-05 | 7.259e-05 |  |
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
| core | cd0_pf | 6.742 | 7.069 | 6.941 | 6.941 |  |
| core | cd3_pf | 0.9439 | 0.9303 | 0.9374 | 0.9374 |  |
| core | cx_pf | 4.067 | 4.174 | 4.16 | 4.16 |  |

Results:

- No figure fails its limit. The closest to its limit is the drain efficiency of the fast case at 1.1 V, 50.0 % against 40 %, where the PAE is also lowest, 36.0 % against 25 %. The output power is lowest in the slow case, 10.44 dBm against 8 dBm.
- `signoff sim` exits with 1 on the amplifier group of ss_cold_vbat_3v6, because its check of unit prefixes takes an off current of 0.75 nA for a figure misprinted in uA. The value is what the bench measures, with all rails at -20 C, and it meets its 2 uA limit.
- The disabled current is largest in the fast hot case, 0.51 uA, of which 0.49 uA comes from VDDD.
- A battery at 3.6 V on the slow corner raises VG2 to 1.46 V, X's peak to 1.11 V and the bias cell's largest hv terminal pair to 3.155 V at VDD 1.1 V, against 2.70 V at tt. The stress rows that bound it (3.6 V) are judged at 1.3 V only, so we don't judge it here.
- The passives corners move Ron and the capacitances of pa_core by nothing that four digits show, because the drawn core holds only transistors and wire capacitance. They move the loop's crossover, 224 MHz at wcs and 366 MHz at bcs, with a phase margin of 81 and 76 deg.
- The second harmonic rises to -26.9 dBc with wcs passives and -25.5 dBc with bcs passives at tt, against -32.6 dBc at tt with typical passives. The MIM tolerance moving the trap off 4.9 GHz is the likely cause, which we have not run apart. Its bound of -30 dBc is a stretch row of the typical corner alone, so it is not judged here. The PAE stays below its stretch bound of 40 % in all four cases, at 39.98 % at best.

Not run in these cases: the enable bench and its stress rows, the band bench, and the mismatch samples.
