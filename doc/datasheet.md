# belpae datasheet

belpae is a 2.45 GHz Class-E power amplifier hard macro on IHP SG13G2 for the Bluetooth-band transmitter of a wearable. It takes a 0 dBm carrier from 50 ohm and delivers 10 dBm or more into a 50 ohm antenna port from a 1.2 V drain supply, with 53 % drain efficiency at typical.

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

pa_core (M1, M2, the last inverter and VG2's decoupling) is drawn in Magic by layout/pa_core.tcl. The inductors are lumped models with a Q of 10 and sit outside the drawn core.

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

Every figure below comes from the clean-clone CI run of commit 78dff1a (`bash .ci/run` with an empty HOME), unless a row says otherwise. pa_core is its Magic layout, extracted with capacitance only, in every bench, and the other cells are their schematics. Model rows come from the switched-resistor model in belpae/model.py, run by the model bench at each corner on block runs of the same cells.

The input is 0 dBm at 2.45 GHz from 50 ohm, the load is 50 ohm, and VDDPA and VDDD are both at the corner's supply. The corners are tt (1.2 V, 27 C, VBAT 3.3 V), ss_cold and ss_hot (1.1 V, VBAT 3.0 V), and ff_cold and ff_hot (1.3 V, VBAT 3.6 V), cold at -20 C and hot at 85 C.

| Parameter | Typical (tt) | ss_cold | ss_hot | ff_cold | ff_hot | Min | Max | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| Output power | 11.83 | 10.46 | 9.82 | 13.03 | 12.42 | 9.82 | 13.03 | dBm | extracted core, pa bench |
| Drain efficiency (VDDPA) | 53.4 | 52.4 | 47.5 | 55.8 | 51.1 | 47.5 | 55.8 | % | extracted core, pa bench |
| PAE (all rails) | 39.9 | 37.9 | 33.6 | 42.6 | 38.3 | 33.6 | 42.6 | % | extracted core, pa bench |
| Power from all rails | 35.7 | 26.7 | 25.6 | 44.8 | 43.0 | 25.6 | 44.8 | mW | extracted core, pa bench |
| Driver power (VDDD) | 6.75 | 5.32 | 5.16 | 8.13 | 8.14 | 5.16 | 8.14 | mW | extracted core, pa bench |
| Second harmonic | -32.6 | -27.6 | -27.9 | -24.5 | -24.8 | -32.6 | -24.5 | dBc | extracted core, pa bench |
| Output power flatness, 2.40 to 2.48 GHz | 0.12 | | | | | | | dB | extracted core, band bench at tt |
| Current from all rails when disabled, 85 C | 0.101 | 0.011 | 0.011 | 0.608 | 0.608 | 0.011 | 0.608 | uA | extracted core, off bench |
| VDDPA current, EN high, no carrier | 1.46 | 1.49 | 2.18 | 1.04 | 2.42 | 1.04 | 2.42 | uA | extracted core, idle bench |
| Turn-on time, EN to Pout within 1 dB | 41.3 | 84.6 | 86.7 | 20.8 | 26.1 | 20.8 | 86.7 | ns | extracted core, enable bench |
| Largest lv terminal pair at 1.3 V | 1.356 | 1.379 | 1.358 | 1.352 | 1.345 | 1.345 | 1.379 | V | extracted core, enable bench |
| Largest hv terminal pair at 1.3 V | 2.575 | 2.486 | 2.329 | 2.836 | 2.887 | 2.329 | 2.887 | V | extracted core, enable bench |
| Input stage phase margin | 79.0 | 72.1 | 75.7 | 81.1 | 81.5 | 72.1 | 81.5 | deg | schematic, loop bench |
| Output power, model | 12.05 | 10.69 | 10.26 | 13.16 | 12.71 | 10.26 | 13.16 | dBm | model, model bench |
| Drain efficiency, model | 54.6 | 54.3 | 50.5 | 56.6 | 53.1 | 50.5 | 56.6 | % | model, model bench |
| Model less transistors, output power | 0.22 | 0.23 | 0.44 | 0.13 | 0.29 | 0.13 | 0.44 | dB | model bench |

The stress rows are the largest voltage across any terminal pair of an sg13_lv or sg13_hv device, in steady state and across two enable edges, with both supplies at 1.3 V at every corner. They leave 21 mV of margin to the lv limit of 1.4 V (the last inverter's PMOS at the falling edge, ss_cold) and 0.71 V to the hv limit of 3.6 V (the bias cell's MNH, ff_hot). Over ten fixed-seed mismatch samples at tt, the output power stays between 11.78 and 11.87 dBm. The merged fingers of the extracted core share one mismatch draw, so we expect this spread to overstate the core's part.

We miss one aim at typical. PAE is 39.93 % at tt against a stretch aim of 40 %, because M1's gate charge alone takes 3.0 mA from VDDD.

## Curves

![Drain and X waveforms at tt](waveforms_tt.png)

Drain D and node X over the last two carrier cycles at tt, from the pa bench with the extracted core (`make plots` at commit aaaa325). D peaks at 3.17 V and stands at 0.67 V as M1's gate crosses half its swing. X rises to 1.03 V while M2 is open.

![Output power and efficiency against the drain supply](supply_sweep.png)

Output power, drain efficiency and PAE against VDDPA from 1.1 to 1.3 V at tt with VDDD at 1.2 V. The solid lines are transistors with the extracted core (`make amam` at commit aaaa325), and the dashed lines are the model from the model bench at tt in the same tree. Output power rises by 7.33 dB/V on transistors and 7.60 dB/V in the model, and each curve lies within 0.02 dB of a straight line. doc/amam.md holds the table.

![Output power across the band](band_tt.png)

Output power at 2.40, 2.44 and 2.48 GHz at tt, from the band bench with the extracted core (`make plots` at commit aaaa325). It falls from 11.91 to 11.79 dBm across the band.

![pa_core layout](pa_core_layout.png)

pa_core as drawn by layout/pa_core.tcl, 305.1 by 145.4 um (44,364 um2). M2 sits in its isolated well of 54.09 by 47.31 um at the top left, M1 and the last inverter to its right, and seven MIMs of 70 by 70 um decouple VG2. In the CI run of 78dff1a the core passes DRC and LVS, holds 895 fF of extracted wiring capacitance, and its Ron from D to VSS is 2.20 to 4.12 ohm over the corners (4.5 ohm allowed). `make layout` prints 0.142 ohm of metal in the switch path.

## Model

The model in belpae/model.py treats M1 and M2 as switches with their own conductance and saturation current, and solves the periodic steady state of the drain network with Newton's method on the map of one carrier period. It reads Ldc, Cp, the series arm, the trap and the tank from the netlists, with their Q = 10 resistances from the inductor cell's own expression. Block runs at the same corner give everything else: Ron of M1 and M2, M1's conductance against its gate and M2's against X, the capacitance at D across its swing, the capacitance at X and its coupling to D, each MIM's capacitance, VG2, M1's gate over one cycle from the driver chain with D following the model's first solution, and the charge that the gate pushes into X as it switches. The model bench runs these, the model and one pa run at each corner, and prints the difference in output power, which the specification holds to 0.5 dB.
