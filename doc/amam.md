# Output power against the drain supply

A polar transmitter will later drive VDDPA from a supply modulator, so the amplifier's output power against VDDPA is its AM-AM curve. We ran the pa bench at tt with VDDPA stepped from 1.1 to 1.3 V and VDDD held at 1.2 V, and set the switched-resistor model's curve at the same supplies beside it.

The transistor rows come from `make amam` at commit aaaa325 (pa bench, pa_core extracted, the other cells from their schematics, one ngspice run for each supply). The model rows come from the model bench at tt in the same tree (`make model CORNER=tt`, which writes amam.csv in its run folder). `make plots` ran both and drew doc/supply_sweep.png.

| VDDPA (V) | Pout, transistors (dBm) | Pout, model (dBm) | Model less transistors (dB) | DE, transistors (%) | DE, model (%) | PAE, transistors (%) |
|---|---|---|---|---|---|---|
| 1.10 | 11.064 | 11.257 | 0.19 | 52.84 | 53.86 | 37.61 |
| 1.15 | 11.458 | 11.665 | 0.21 | 53.15 | 54.28 | 38.84 |
| 1.20 | 11.833 | 12.053 | 0.22 | 53.39 | 54.62 | 39.93 |
| 1.25 | 12.190 | 12.423 | 0.23 | 53.54 | 54.91 | 40.89 |
| 1.30 | 12.530 | 12.778 | 0.25 | 53.62 | 55.14 | 41.74 |

| Figure | Transistors | Model |
|---|---|---|
| Slope of Pout (dB/V) | 7.33 | 7.60 |
| Largest deviation from the least-squares line (dB) | -0.019 | -0.018 |

An ideal Class-E stage, whose output power goes as the square of its supply, gives 7.24 dB/V at 1.2 V. Both curves are straight to within 0.02 dB over the range, so a supply modulator needs no predistortion table for amplitude at this resolution. The model's slope is 0.27 dB/V steeper. It keeps the gate waveform of the nominal supply at every supply, and we expect that to be the cause, since the drain's swing moves the gate, but we have not rerun the driven gate at each supply. Its offset of 0.19 to 0.25 dB is the same offset that the model bench prints at tt (model_agreement, 0.22 dB).

We did not run the curve at other corners on transistors. The model bench prints the model's slope and deviation at every corner in CI (7.09 to 7.65 dB/V, deviations within 0.021 dB).
