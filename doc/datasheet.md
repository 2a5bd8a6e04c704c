# belpae datasheet

belpae is a 2.45 GHz Class-E power amplifier hard macro on IHP SG13G2 for the Bluetooth-band transmitter of a wearable. It takes a 0 dBm carrier from 50 ohm and delivers 10 dBm or more into a 50 ohm antenna port from a 1.2 V drain supply, with 52 % drain efficiency at typical.

The carrier is squared by a self-biased input inverter and a tapered inverter chain. The last inverter drives an lv switch M1 under an hv cascode M2, whose gate VG2 is biased from the battery rail. The drain is fed through a finite DC-feed inductor Ldc, which is sized together with the shunt capacitance and the excess reactance by explicit design equations (RF CMOS Class-E Power Amplifier Design, master's thesis, National Chiao Tung University, 2007, Appendix 1). A series Lx and Cb from node X to VSS tunes most of X's 4 pF out at the carrier. An L-match with a second-harmonic trap steps the 50 ohm port up to the Class-E load.

```
            VDDD                                        VDDPA
             |                                            |
RFIN --Cc--[rf_input]--[drv_taper]--[ pa_core ]          Ldc
             self-bias Rf  3 inverters  last inverter      |
                                        M1 lv switch       |
                                        X -- Lx -- Cb -- VSS
                                        M2 hv cascode -----+-- D --+-- Cs -- Ls --+-- RFOUT
   EN --[bias]--ENB                     VG2 decap          |       |              |
          |  \__ VG2 (rhigh divider, hv replica)          Cp      series arm     Lt + Ct trap
        VBAT                                               |                      |
                                                          VSS                    VSS
```

pa_core (M1, M2, the last inverter and VG2's decoupling) is drawn in Magic by layout/pa_core.tcl. The script figures the resistance of every path in the core that carries carrier-rate current, and every bench simulates those resistances. The inductors are lumped models with a Q of 10 and sit outside the drawn core.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| RFIN | input | 0 dBm, 2.40 to 2.48 GHz | carrier, AC-coupled inside |
| RFOUT | output | 50 ohm load | DC-blocked output |
| EN | input | 0 or VDDD | high enables the amplifier |
| VDDPA | supply | 1.1 to 1.3 V | drain feed |
| VDDD | supply | 1.1 to 1.3 V | driver and enable logic |
| VBAT | supply | 3.0 to 3.6 V | cascode bias and isolation wells |
| VSS | ground | | |

## Electrical characteristics

Every figure below comes from the clean-clone CI run of commit 60d8900 (`bash .ci/run` with an empty HOME), unless a row says otherwise. pa_core is its Magic layout, extracted with capacitance only and with the layout script's path resistances as lumped resistors, in every bench, and the other cells are their schematics. Model rows come from the switched-resistor model in belpae/model.py, run by the model bench at each corner on block runs of the same cells.

The input is 0 dBm at 2.45 GHz from 50 ohm, the load is 50 ohm, and VDDPA and VDDD are both at the corner's supply. The corners are tt (1.2 V, 27 C, VBAT 3.3 V), ss_cold and ss_hot (1.1 V, VBAT 3.0 V), and ff_cold and ff_hot (1.3 V, VBAT 3.6 V), cold at -20 C and hot at 85 C.

| Parameter | Typical (tt) | ss_cold | ss_hot | ff_cold | ff_hot | Min | Max | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| Output power | 12.24 | 10.84 | 10.07 | 13.51 | 12.78 | 10.07 | 13.51 | dBm | extracted core, pa bench |
| Drain efficiency (VDDPA) | 52.3 | 51.1 | 45.9 | 54.6 | 49.7 | 45.9 | 54.6 | % | extracted core, pa bench |
| PAE (all rails) | 39.7 | 37.6 | 32.8 | 42.5 | 37.7 | 32.8 | 42.5 | % | extracted core, pa bench |
| Power from all rails | 39.6 | 29.6 | 27.9 | 50.5 | 47.6 | 27.9 | 50.5 | mW | extracted core, pa bench |
| Driver power (VDDD) | 7.21 | 5.71 | 5.54 | 8.68 | 8.72 | 5.54 | 8.72 | mW | extracted core, pa bench |
| Second harmonic | -30.8 | -27.0 | -27.5 | -21.8 | -22.2 | -30.8 | -21.8 | dBc | extracted core, pa bench |
| D as M1's gate crosses half the supply | 0.92 | 0.90 | 0.92 | 0.75 | 0.81 | 0.75 | 0.92 | V | extracted core, pa bench |
| Output power flatness, 2.40 to 2.48 GHz | 0.09 | | | | | | | dB | extracted core, band bench at tt |
| Current from all rails when disabled, 85 C | 0.111 | 0.013 | 0.013 | 0.678 | 0.678 | 0.013 | 0.678 | uA | extracted core, off bench |
| VDDPA current, EN high, no carrier | 1.47 | 1.50 | 2.19 | 1.05 | 2.43 | 1.05 | 2.43 | uA | extracted core, idle bench |
| Turn-on time, EN to Pout within 1 dB | 42.5 | 87.9 | 89.5 | 21.6 | 26.5 | 21.6 | 89.5 | ns | extracted core, enable bench |
| Largest lv terminal pair at 1.3 V | 1.348 | 1.366 | 1.348 | 1.347 | 1.340 | 1.340 | 1.366 | V | extracted core, enable bench |
| Largest hv terminal pair at 1.3 V | 2.575 | 2.345 | 2.329 | 2.836 | 2.888 | 2.329 | 2.888 | V | extracted core, enable bench |
| Input stage phase margin | 79.0 | 72.1 | 75.7 | 81.1 | 81.5 | 72.1 | 81.5 | deg | schematic, loop bench |
| Output power, model | 12.47 | 11.03 | 10.45 | 13.66 | 13.06 | 10.45 | 13.66 | dBm | model, model bench |
| Drain efficiency, model | 54.3 | 53.3 | 48.9 | 56.3 | 52.1 | 48.9 | 56.3 | % | model, model bench |
| Model less transistors, output power | 0.23 | 0.19 | 0.38 | 0.15 | 0.28 | 0.15 | 0.38 | dB | model bench |

The stress rows are the largest voltage across any terminal pair of an sg13_lv or sg13_hv device, in steady state and across two enable edges, with both supplies at 1.3 V at every corner. They leave 34 mV of margin to the lv limit of 1.4 V (the last inverter's PMOS at the falling edge, ss_cold) and 0.71 V to the hv limit of 3.6 V (the bias cell's MNH, ff_hot). Over ten fixed-seed mismatch samples at tt, the output power stays between 12.14 and 12.33 dBm. The merged fingers of the extracted core share one mismatch draw, so we expect this spread to overstate the core's part.

We miss one aim at typical. PAE is 39.74 % at tt against a stretch aim of 40 %, because VDDD takes 7.2 mW, most of it in the last inverter and M1's gate, and the last inverter is sized for the slow corners.

The resistances of pa_core's paths come from layout/pa_core.tcl, on the kit's typical sheet, contact and via resistances, and are simulated as lumped resistors where the current flows.

| Path | Resistance | Limit | Unit |
|---|---|---|---|
| D's port to M2's drains | 0.051 | | ohm |
| M2's sources to X's port | 0.057 | | ohm |
| X's port to M1's drains | 0.076 | | ohm |
| M1's sources to VSS's port | 0.061 | | ohm |
| Switch path, D to VSS | 0.245 | 0.15, missed | ohm |
| VG2's decap to M2's gates | 0.234 | 0.3 | ohm |
| Last inverter's output to M1's gates | 0.786 | 1.0 | ohm |
| VDDD to the last inverter's sources | 0.382 | | ohm |
| The last inverter's sources to VSS's bus | 0.375 | | ohm |

## Curves

![Drain and X waveforms at tt](waveforms_tt.png)

Drain D and node X over the last two carrier cycles at tt, from the pa bench with the extracted core and its path resistances (`make plots` at commit 7fe93eb). D peaks at 3.06 V and stands at 0.92 V as M1's gate crosses half its swing. X rises to 0.98 V while M2 is open.

![Output power and efficiency against the drain supply](supply_sweep.png)

Output power, drain efficiency and PAE against VDDPA from 1.1 to 1.3 V at tt with VDDD at 1.2 V. The solid lines are transistors with the extracted core (`make amam` in the same run), and the dashed lines are the model from the model bench at tt in the same tree. Output power rises by 6.97 dB/V on transistors and 7.22 dB/V in the model, and each curve lies within 0.02 dB of a straight line. doc/amam.md holds the table.

![Output power across the band](band_tt.png)

Output power at 2.40, 2.44 and 2.48 GHz at tt, from the band bench with the extracted core (`make plots` in the same run). It falls from 12.29 to 12.20 dBm across the band.

![pa_core layout](pa_core_layout.png)

pa_core as drawn by layout/pa_core.tcl, 386.0 by 293.8 um (113,416 um2), redrawn with `make layout-png` at the decoupling's commit. M2 sits in its isolated well of 54.09 by 50.67 um, between VG2's two spines, with VG2's bus below it and a TopMetal1 link down to the first of seven MIMs of 70 by 70 um that decouple VG2 (the lower rows). M1 and the last inverter lie to its right, with M1's gate spine between the arrays. Six MIMs on VDDD form the top row and the right column, the first beside the last inverter, and one MIM on VBAT sits above M2's well, next to the ring that it decouples. The core passes DRC and LVS in `signoff run signoff/core.toml`.

## Model

The model in belpae/model.py treats M1 and M2 as switches that carry I = Isat tanh(g V / Isat), with g from each switch's slope at 50 mV and Isat fitted through its current at 0.3 V, where the on-phase sits, and solves the periodic steady state of the drain network with Newton's method on the map of one carrier period. It reads Ldc, Cp, the series arm, the trap and the tank from the netlists, with their Q = 10 resistances from the inductor cell's own expression. Block runs at the same corner give everything else: Ron of M1 and M2, M1's conductance against its gate and M2's against X, the capacitance at D across its swing, the capacitance at X and its coupling to D, each MIM's capacitance, VG2, M1's gate over one cycle from the driver chain with D following the model's first solution, and the charge that the gate pushes into X as it switches. The model bench runs these, the model and one pa run at each corner, and prints the difference in output power, which the specification holds to 0.5 dB.
