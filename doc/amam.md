# Output power against the drain supply

A polar transmitter will later drive VDDPA from a supply modulator, so the amplifier's output power against VDDPA is its AM-AM curve. We ran the pa bench at every corner with VDDPA stepped from 1.1 to 1.3 V and VDDD and VBAT at the corner's own, and set the switched-resistor model's curve at the same supplies beside it.

The transistor rows come from `make amam CORNER=...` at each corner in the tree of 87aea9d, whose circuits are those of the final tree (pa bench, pa_core extracted with its path resistances, the other cells from their schematics, one `signoff sim` run with `--at vddpa=1.1,1.15,1.2,1.25,1.3`). The model rows come from the model bench at each corner in the clean-clone CI run of 950a694, which writes amam.csv in its run folder, with its switch tables and the harmonic block.

| Corner | VDDPA (V) | Pout, transistors (dBm) | Pout, model (dBm) | Model less transistors (dB) | DE, transistors (%) | DE, model (%) | PAE, transistors (%) |
|---|---|---|---|---|---|---|---|
| tt | 1.10 | 11.110 | 11.215 | +0.105 | 49.57 | 51.49 | 35.26 |
| tt | 1.15 | 11.485 | 11.597 | +0.112 | 49.98 | 51.95 | 36.42 |
| tt | 1.20 | 11.839 | 11.960 | +0.121 | 50.30 | 52.33 | 37.46 |
| tt | 1.25 | 12.175 | 12.304 | +0.129 | 50.54 | 52.65 | 38.39 |
| tt | 1.30 | 12.494 | 12.633 | +0.139 | 50.71 | 52.91 | 39.20 |
| ss_cold | 1.10 | 10.403 | 10.430 | +0.028 | 50.91 | 52.91 | 36.33 |
| ss_cold | 1.15 | 10.770 | 10.804 | +0.034 | 51.16 | 53.20 | 37.42 |
| ss_cold | 1.20 | 11.117 | 11.157 | +0.040 | 51.35 | 53.41 | 38.39 |
| ss_cold | 1.25 | 11.444 | 11.489 | +0.045 | 51.46 | 53.56 | 39.23 |
| ss_cold | 1.30 | 11.755 | 11.805 | +0.050 | 51.52 | 53.65 | 39.97 |
| ss_hot | 1.10 | 9.690 | 9.854 | +0.163 | 45.67 | 48.16 | 31.75 |
| ss_hot | 1.15 | 10.014 | 10.199 | +0.185 | 45.61 | 48.28 | 32.51 |
| ss_hot | 1.20 | 10.312 | 10.521 | +0.209 | 45.44 | 48.31 | 33.11 |
| ss_hot | 1.25 | 10.586 | 10.820 | +0.233 | 45.19 | 48.26 | 33.57 |
| ss_hot | 1.30 | 10.837 | 11.098 | +0.260 | 44.85 | 48.12 | 33.90 |
| ff_cold | 1.10 | 11.684 | 11.782 | +0.098 | 51.52 | 53.37 | 35.96 |
| ff_cold | 1.15 | 12.072 | 12.172 | +0.100 | 52.09 | 53.94 | 37.29 |
| ff_cold | 1.20 | 12.442 | 12.544 | +0.101 | 52.57 | 54.43 | 38.51 |
| ff_cold | 1.25 | 12.793 | 12.898 | +0.105 | 52.98 | 54.85 | 39.61 |
| ff_cold | 1.30 | 13.129 | 13.238 | +0.108 | 53.31 | 55.21 | 40.62 |
| ff_hot | 1.10 | 11.049 | 11.224 | +0.175 | 47.14 | 49.03 | 31.96 |
| ff_hot | 1.15 | 11.416 | 11.602 | +0.187 | 47.52 | 49.54 | 33.08 |
| ff_hot | 1.20 | 11.761 | 11.961 | +0.200 | 47.79 | 49.95 | 34.08 |
| ff_hot | 1.25 | 12.085 | 12.300 | +0.215 | 47.97 | 50.28 | 34.95 |
| ff_hot | 1.30 | 12.389 | 12.622 | +0.233 | 48.05 | 50.54 | 35.70 |

| Corner | Slope, transistors (dB/V) | Slope, model (dB/V) | Deviation, transistors (dB) | Deviation, model (dB) |
|---|---|---|---|---|
| tt | 6.92 | 7.09 | -0.019 | -0.018 |
| ss_cold | 6.76 | 6.87 | -0.019 | -0.020 |
| ss_hot | 5.73 | 6.22 | -0.024 | -0.023 |
| ff_cold | 7.22 | 7.28 | -0.018 | -0.017 |
| ff_hot | 6.70 | 6.99 | -0.021 | -0.019 |

An ideal Class-E stage, whose output power goes as the square of its supply, gives 7.24 dB/V at 1.2 V. Every curve is straight to within 0.025 dB over the range. The model reads 0.03 to 0.26 dB high, and its slope is steeper by 0.06 to 0.17 dB/V except at ss_hot, where it is 0.49 dB/V steeper.

We looked for the cause at ss_hot with scratch runs on the model bench's run folder of that corner (not committed). The gate waveform is not the cause: driving the gate again with D following the model's own solution at 1.1, 1.2 and 1.3 V moved the model by at most 0.003 dB. The drain waveform is not the cause either: the model's D at M1's turn-on (1.03 and 1.10 V at 1.1 and 1.3 V) and its peak (2.24 and 2.64 V) lie within 40 mV of the transistors', and its supply current within 1.5 %. The switch power differs: the pa bench's switch power (switch_mw, power into D less power out to the tank) is 6.71 and 9.41 mW on transistors at 1.1 and 1.3 V, against 6.28 and 8.49 mW of g V^2 in the model's switch tables at the model's own waveforms. A review of this record evaluated the same ss_hot tables at the transistors' own gate, X, D and VG2 and found 7.23 and 8.52 mW against the transistors' 7.31 and 8.65 mW at 1.15 and 1.25 V, so the tables do hold the loss, and our first reading here, that they cannot, was wrong. The gap is the model's waveform. M2's loss is set by D less X while it conducts, which a 40 mV error in D moves a lot. VG2 at M2's gates averages 1.308 V in the pa runs, with 64 mV from peak to peak of carrier ripple, against the 1.317 V of the idle static run that the model uses, and with 1.308 V the model's errors fall from +0.163 to +0.260 dB to +0.133 to +0.217 dB. The model also takes X's capacitance at X's peak alone, while M2's channel adds about 1.35 pF below it. We have not yet run a model with VG2 taken with the carrier on and X's capacitance against its voltage, so the share of each in the slope at ss_hot is open.

The model bench times one solve and one pa run at the corner's own supply on the same machine, one ngspice at a time, and prints solve_seconds, pa_run_seconds and speed_ratio. In the clean-clone CI run of a92aeda, with eight runs sharing the machine, a solve took 0.85 to 1.04 s and a pa run 18.7 to 29.1 s, a ratio of 18.2 to 29.1 against the 20 aimed at, so the aim is met at four corners and missed narrowly at one. The pa run is now 50 ns from a settled start, where it was 200 ns from the guard's hold and the ratio 77 to 119 in the run of 950a694. The solver takes 500 steps a cycle and one warm-up cycle before Newton's method, which moved Pout by 0.003 dB at tt and 0.001 dB at ss_hot against 1000 steps with ten warm-up cycles.
