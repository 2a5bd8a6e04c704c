# Output power against the drain supply

A polar transmitter will later drive VDDPA from a supply modulator, so the amplifier's output power against VDDPA is its AM-AM curve. We ran the pa bench at tt with VDDPA stepped from 1.1 to 1.3 V and VDDD held at 1.2 V, and set the switched-resistor model's curve at the same supplies beside it.

The transistor rows come from `make amam` at commit 7fe93eb (pa bench, pa_core extracted with its path resistances, the other cells from their schematics, one ngspice run for each supply). The model rows come from the model bench at tt in the same tree (`make model CORNER=tt`, which writes amam.csv in its run folder). `make plots` ran both and drew doc/supply_sweep.png.

| VDDPA (V) | Pout, transistors (dBm) | Pout, model (dBm) | Model less transistors (dB) | DE, transistors (%) | DE, model (%) | PAE, transistors (%) |
|---|---|---|---|---|---|---|
| 1.10 | 11.501 | 11.711 | 0.21 | 51.80 | 53.81 | 37.64 |
| 1.15 | 11.880 | 12.101 | 0.22 | 52.10 | 54.11 | 38.76 |
| 1.20 | 12.238 | 12.471 | 0.23 | 52.30 | 54.34 | 39.74 |
| 1.25 | 12.576 | 12.823 | 0.25 | 52.42 | 54.50 | 40.60 |
| 1.30 | 12.896 | 13.157 | 0.26 | 52.48 | 54.60 | 41.34 |

| Figure | Transistors | Model |
|---|---|---|
| Slope of Pout (dB/V) | 6.97 | 7.22 |
| Largest deviation from the least-squares line (dB) | -0.020 | -0.019 |

An ideal Class-E stage, whose output power goes as the square of its supply, gives 7.24 dB/V at 1.2 V. Both curves are straight to within 0.02 dB over the range, so a supply modulator needs no predistortion table for amplitude at this resolution. The model's slope is 0.25 dB/V steeper. Its gate waveform is not the cause, since rerunning the driven gate at each supply moved the model by 0.01 dB in the review of the landed design. Its switches, which are fitted at one supply, are the likelier cause, and we have not run the model against transistors at other supplies. Its offset of 0.21 to 0.26 dB is the same offset that the model bench prints at tt (model_agreement, 0.23 dB).

With each switch a table of its current against its terminal voltages, the model bench now runs the transistors at VDDPA 1.1, 1.2 and 1.3 V at every corner, VDDD and VBAT at the corner's own. Runs of the model bench in the tree of 16ed070 (pa_core extracted) give the model less the transistors in the table below.

| Corner | 1.1 V (dB) | 1.2 V (dB) | 1.3 V (dB) | Slope, transistors (dB/V) | Slope, model (dB/V) |
|---|---|---|---|---|---|
| tt | +0.121 | +0.134 | +0.150 | 7.01 | 7.14 |
| ss_cold | -0.002 | +0.013 | +0.030 | 5.64 | 5.80 |
| ss_hot | +0.158 | +0.205 | +0.249 | 4.78 | 5.23 |
| ff_cold | +0.099 | +0.101 | +0.103 | 7.38 | 7.40 |
| ff_hot | +0.166 | +0.186 | +0.211 | 6.83 | 7.06 |

The transistors' slope is the line through the three runs and the model's the line through its five supplies. The model still reads 0.45 dB/V steeper at ss_hot. Its switches now carry their DC currents, so the rest lies elsewhere, and we have not found it.

Apart from those three supplies, we did not run the curve at other corners on transistors. The model bench prints the model's slope and deviation at every corner in CI (5.75 to 7.43 dB/V, deviations within 0.028 dB).

The model bench times one solve of the model and one pa run at the corner's own supply on the same machine, one ngspice at a time, and prints solve_seconds, pa_run_seconds and speed_ratio. Runs of the model bench in the tree of 91f8196 (pa_core extracted) give the figures below, while other runs shared the machine. The solver takes 500 steps a cycle, one warm-up cycle before Newton's method and each step's gate once. On the blocks files of those runs it moves Pout by 0.003 dB at tt and 0.001 dB at ss_hot against 1000 steps with ten warm-up cycles, which took 2.3 and 2.5 s a solve on the same machine.

| Corner | Solve (s) | pa run (s) | Ratio | Model less transistors at 1.1, 1.2, 1.3 V (dB) |
|---|---|---|---|---|
| tt | 0.673 | 59.1 | 87.8 | +0.096, +0.106, +0.119 |
| ss_hot | 0.675 | 49.4 | 73.1 | +0.156, +0.203, +0.249 |

At tt the model reads 0.03 dB lower than in the tree of 16ed070, since its gate charge now comes from a whole edge of the gate (doc/failures.md, "The model's gate charge was flat at tt").
