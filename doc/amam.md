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

We did not run the curve at other corners on transistors. The model bench prints the model's slope and deviation at every corner in CI (5.75 to 7.43 dB/V, deviations within 0.028 dB).
