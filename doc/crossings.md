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
