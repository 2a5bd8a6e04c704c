# belpae datasheet

belpae is a 2.45 GHz Class-E power amplifier hard macro on IHP SG13G2 for the Bluetooth-band transmitter of a wearable. It takes a 0 dBm carrier from 50 ohm and delivers 10 dBm or more into a 50 ohm antenna port from a 1.2 V drain supply, with 50 % drain efficiency at typical.

The carrier is squared by a self-biased input inverter and a tapered inverter chain. The last inverter drives an lv switch M1 under an hv cascode M2, whose gate VG2 is biased from the battery rail. The drain is fed through a finite DC-feed inductor Ldc, which is sized together with the shunt capacitance and the excess reactance by explicit design equations (RF CMOS Class-E Power Amplifier Design, master's thesis, National Chiao Tung University, 2007, Appendix 1). A series Lx and Cb from node X to VSS tunes most of X's 4 pF out at the carrier. An L-match steps the 50 ohm port up to the Class-E load, with a second-harmonic trap at the port and a block of 0.75 nH and 1.41 pF, parallel resonant at 4.9 GHz, between Ls and Cs, so that the second harmonic stays below -30 dBc at the MIM corners.

```
            VDDD                                        VDDPA
             |                                            |
RFIN --Cc--[rf_input]--[drv_taper]--[ pa_core ]          Ldc
             self-bias Rf  3 inverters  last inverter      |
                                        M1 lv switch       |
                                        X -- Lx -- Cb -- VSS
                                        M2 hv cascode -----+-- D ----- Ls --[Lh||Ch]-- Cs --+-- RFOUT
   EN --[bias]--ENB                     VG2 decap          |                                |
          |  \__ VG2 (rhigh divider, hv replica)          Cp           series arm        Lt + Ct trap
        VBAT                                               |                                |
                                                          VSS                              VSS
```

An idle guard watches the carrier ahead of the taper. Once it has been absent for about 1 ns, whatever EN does, the guard holds M1 open, turns VG2 off through the bias cell's enable path and discharges X and Cb, and with the carrier back it releases the driver once VG2 and Cb are low, and then the bias. After EN rises it waits about 40 ns at tt before it reads the carrier, so that the input stage's own start-up swing is not taken for one.

pa_core (M1, M2, the last inverter and the decoupling of VG2, VDDD and M2's deep n-well, with its feed from VBAT) is drawn in Magic by layout/pa_core.tcl. The script figures the resistance of every path in the core that carries carrier-rate current, and every bench simulates those resistances. The inductors are lumped models with a Q of 10 and sit outside the drawn core.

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

Drive EN from 50 ohm or less, as every bench does. Through 1 kohm the guard's hold and release kick EN above VDDD, and the lv devices whose gates are on EN (the bias cell's MP1 and rf_input's M4 and M6) exceed the lv limit over carrier gaps and bursts.

## Electrical characteristics

Every figure below comes from the clean-clone CI run of commit a92aeda (`bash .ci/run` with an empty HOME), unless a row says otherwise. pa_core is its Magic layout, extracted with capacitance only and with the layout script's path resistances as lumped resistors, in every bench, and the other cells are their schematics. Model rows come from the switched-resistor model in belpae/model.py, run by the model bench at each corner on block runs of the same cells.

The input is 0 dBm at 2.45 GHz from 50 ohm, the load is 50 ohm, and VDDPA and VDDD are both at the corner's supply. Every rail reaches the macro through 1 nH and 0.1 ohm. The corners are tt (1.2 V, 27 C, VBAT 3.3 V), ss_cold and ss_hot (1.1 V, VBAT 3.0 V), and ff_cold and ff_hot (1.3 V, VBAT 3.6 V), cold at -20 C and hot at 85 C.

| Parameter | Typical (tt) | ss_cold | ss_hot | ff_cold | ff_hot | Min | Max | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| Output power | 11.82 | 10.35 | 9.67 | 13.11 | 12.38 | 9.67 | 13.11 | dBm | extracted core, pa bench |
| Drain efficiency (VDDPA) | 50.1 | 50.6 | 45.5 | 53.2 | 47.9 | 45.5 | 53.2 | % | extracted core, pa bench |
| PAE (all rails) | 37.2 | 36.0 | 31.6 | 40.4 | 35.5 | 31.6 | 40.4 | % | extracted core, pa bench |
| Power from all rails | 38.1 | 27.4 | 26.2 | 48.2 | 45.9 | 26.2 | 48.2 | mW | extracted core, pa bench |
| Driver power (VDDD) | 7.46 | 5.76 | 5.62 | 9.07 | 9.10 | 5.62 | 9.10 | mW | extracted core, pa bench |
| Second harmonic | -50.1 | -37.0 | -37.8 | -37.5 | -38.0 | -50.1 | -37.0 | dBc | extracted core, pa bench |
| D as M1's gate crosses half the supply | 1.39 | 1.07 | 1.06 | 1.40 | 1.39 | 1.06 | 1.40 | V | extracted core, pa bench |
| VG2's drift, last 24 cycles against the 24 before | -0.03 | 0.01 | -0.02 | -0.03 | -0.03 | -0.03 | 0.01 | mV | extracted core, pa bench |
| Carrier current at the VBAT pin, peak | 0.267 | 0.176 | 0.156 | 0.392 | 0.341 | 0.156 | 0.392 | mA | extracted core, pa bench |
| Current from all rails when disabled, 85 C | 0.143 | 0.016 | 0.016 | 0.853 | 0.853 | 0.016 | 0.853 | uA | extracted core, off bench |
| VDDPA current, EN high, no carrier | 0.0001 | 0.0000 | 0.0008 | 0.0000 | 0.0182 | 0.0000 | 0.0182 | uA | extracted core, idle bench |
| Turn-on time, EN to Pout within 1 dB, carrier on | 84.1 | 150.8 | 138.1 | 53.1 | 51.8 | 51.8 | 150.8 | ns | extracted core, enable bench |
| Largest lv terminal pair at 1.3 V, enable edges with the carrier | 1.3602 | 1.3801 | 1.3682 | 1.3700 | 1.3673 | 1.3602 | 1.3801 | V | extracted core, enable bench |
| Largest hv terminal pair at 1.3 V, enable edges with the carrier | 2.5762 | 2.3132 | 2.3289 | 2.8372 | 2.8900 | 2.3132 | 2.8900 | V | extracted core, enable bench |
| The same at VBAT 3.6 V, lv | 1.3603 | 1.3805 | 1.3689 | 1.3700 | 1.3673 | 1.3603 | 1.3805 | V | extracted core, enable bench |
| The same at VBAT 3.6 V, hv | 2.8733 | 2.9075 | 2.9234 | 2.8372 | 2.8900 | 2.8372 | 2.9234 | V | extracted core, enable bench |
| Largest lv terminal pair at 1.3 V, enable edges with no carrier | 1.3613 | 1.3803 | 1.3610 | 1.3593 | 1.3504 | 1.3504 | 1.3803 | V | extracted core, no_carrier bench |
| Largest hv terminal pair at 1.3 V, enable edges with no carrier | 2.0195 | 1.7202 | 1.7219 | 2.3160 | 2.3174 | 1.7202 | 2.3174 | V | extracted core, no_carrier bench |
| The idle guard's HOLDB with no carrier, highest | 2.33 | 2.54 | 2.83 | 1.94 | 2.23 | 1.94 | 2.83 | mV | extracted core, no_carrier bench |
| Largest lv terminal pair at 1.3 V over carrier gaps | 1.3792 | 1.3913 | 1.3781 | 1.3749 | 1.3664 | 1.3664 | 1.3913 | V | extracted core, gaps bench |
| Largest hv terminal pair at 1.3 V over carrier gaps | 2.6259 | 3.0929 | 2.3150 | 2.8228 | 2.8834 | 2.3150 | 3.0929 | V | extracted core, gaps bench |
| Largest lv terminal pair at 1.3 V over bursts | 1.3757 | 1.3808 | 1.3644 | 1.3867 | 1.3958 | 1.3644 | 1.3958 | V | extracted core, bursts bench |
| Largest hv terminal pair at 1.3 V over bursts | 2.9992 | 2.7223 | 2.7239 | 3.2913 | 3.3207 | 2.7223 | 3.3207 | V | extracted core, bursts bench |
| The same at VBAT 3.6 V, lv | 1.3756 | 1.3807 | 1.3643 | 1.3867 | 1.3958 | 1.3643 | 1.3958 | V | extracted core, bursts bench |
| The same at VBAT 3.6 V, hv | 3.2985 | 3.3205 | 3.3225 | 3.2913 | 3.3207 | 3.2913 | 3.3225 | V | extracted core, bursts bench |
| Output back within 1 dB after a 5 ns gap | 44.6 | 90.4 | 89.2 | 23.3 | 27.8 | 23.3 | 90.4 | ns | extracted core, gap_return bench |
| Output back within 1 dB after a 500 ns gap, 1.3 V | 34.0 | 50.4 | 59.8 | 22.1 | 27.0 | 22.1 | 59.8 | ns | extracted core, gaps bench |
| VBAT current asleep, VBAT 3.6 V | 0.22 | 0.19 | 0.37 | 0.34 | 2.27 | 0.19 | 2.27 | nA | extracted core, sleep bench |
| Input stage phase margin | 79.0 | 72.1 | 75.7 | 81.1 | 81.5 | 72.1 | 81.5 | deg | schematic, loop bench |
| Output power, model | 11.95 | 10.39 | 9.82 | 13.23 | 12.62 | 9.82 | 13.23 | dBm | model, model bench |
| Drain efficiency, model | 52.4 | 52.8 | 48.1 | 55.2 | 50.5 | 48.1 | 55.2 | % | model, model bench |
| Model less transistors, output power | 0.13 | 0.04 | 0.15 | 0.12 | 0.24 | 0.04 | 0.24 | dB | model bench |
| Model less transistors, largest over VDDPA 1.1 to 1.3 V | 0.149 | 0.054 | 0.217 | 0.122 | 0.239 | 0.054 | 0.239 | dB | model bench |

The stress rows are the largest voltage across any terminal pair of an sg13_lv or sg13_hv device, with both supplies at 1.3 V at every corner. The enable rows cover steady state and two enable edges with the carrier on, the no-carrier rows EN rising, held for 120 ns and falling with RFIN silent, the gap rows gaps of 1, 5, 50 and 500 ns with EN high, EN falling inside a 50 ns gap, and the first carrier after power-up, and the burst rows bursts of 1, 3, 10 and 20 ns from the guard's hold with EN high. Every stress row is met. The lv limit keeps 4.2 mV of margin on the idle guard's MNC as it holds again after a 10 ns burst at ff_hot, and 8.7 mV over carrier gaps on the guard's squarer MNS as the carrier returns after a 1 ns gap at ss_cold. The hv limit keeps 0.28 V on the bias cell's MNH after a 1 ns burst at ss_hot and VBAT 3.6 V. Over ten fixed-seed mismatch samples at tt, the output power stays within the range that the README gives. The merged fingers of the extracted core share one mismatch draw, so we expect this spread to overstate the core's part.

### Into an antenna of VSWR 3:1

The vswr bench puts a load of reflection 0.5 from 50 ohm (VSWR 3:1) in place of the 50 ohm load, with both supplies at 1.3 V and the corner's VBAT, the same 0 dBm carrier and the same supply impedance. One run at each corner starts as the pa bench does, from the guard's released state with VG2 held at its operating point, holds 0 degrees for 50 ns, then steps the load to 90, 180 and 270 degrees, each change a 10 ns ramp followed by 30 ns of hold. Each load is a resistor with an inductor or a capacitor sized at 2.45 GHz (150 ohm, 30 + j40 ohm, 16.67 ohm and 30 - j40 ohm), and every point of each change stays within VSWR 3:1. The power is the mean of the output voltage times the load current over the last 24 carrier cycles of each phase, and the stress figures cover the run from 30 ns on, after the carrier's start from that state has died out. The figures below come from the clean-clone CI run of a92aeda, with the extracted core.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot | Min | Max | Unit |
|---|---|---|---|---|---|---|---|---|
| Output power, 0 deg (150 ohm) | 10.21 | 10.26 | 9.79 | 10.47 | 10.12 | 9.79 | 10.47 | dBm |
| Output power, 90 deg (30 + j40 ohm) | 10.34 | 10.25 | 9.70 | 10.75 | 10.30 | 9.70 | 10.75 | dBm |
| Output power, 180 deg (16.67 ohm) | 12.11 | 12.46 | 9.86 | 13.31 | 11.25 | 9.86 | 13.31 | dBm |
| Output power, 270 deg (30 - j40 ohm) | 12.30 | 12.57 | 10.84 | 12.96 | 11.83 | 10.84 | 12.96 | dBm |
| Largest lv terminal pair | 1.3629 | 1.3717 | 1.3548 | 1.3663 | 1.3588 | 1.3548 | 1.3717 | V |
| Largest hv terminal pair | 2.6150 | 2.4739 | 2.3754 | 2.8788 | 2.8013 | 2.3754 | 2.8788 | V |

The worst figures are 1.3717 V lv at ss_cold and 2.8788 V hv at ff_cold. With the trap alone, scratch runs of the same bench at 790b0a3 gave 1.3986 V at ss_cold and 3.4522 V at ff_cold, both at 90 degrees, and D peaked at 4.65 V at ff_cold and 90 degrees.

A change of load in 20 ps, in scratch runs of the same bench at ss_cold and ff_cold, raised the hv figure by 27 and 40 mV and the lv figure by 1.0 and 2.6 mV, in the first nanoseconds after the step. An antenna's match changes far more slowly than that, so the bench ramps each change over 25 carrier cycles, after which the stress takes its level within 3 ns. At ss_cold and ff_cold the output power of each phase is within 0.03 dB of its level after 60 ns of hold in a longer scratch run, and the change between the last two windows is at most 0.015 dB (ss_hot, 180 degrees).

The pa bench starts from the guard's released state with VG2 held at its operating point as the carrier starts, and reads its figures over the last 24 cycles of 50 ns. Started from the guard's hold, VG2 was still 7 mV short of its settled value after 200 ns at ss_hot, and that run read the output 0.025 dB low. VG2 now moves by less than 0.05 mV between the last 24 cycles and the 24 before at every corner.

We miss one aim at typical. PAE is 37.22 % at tt against a stretch aim of 40 %, because VDDD takes 7.5 mW, most of it in the last inverter and M1's gate, the last inverter is sized for the slow corners, and the harmonic block costs 2 points.

## Supplies and modes

Each rail reaches the macro through 1 nH and 0.1 ohm in every bench, and the figures above hold for that supply impedance or a lower one. The macro decouples its rails itself, with 44 pF of MIM on VDDD beside the last inverter and 59 pF on VDDPA at the top of Ldc in out_match. M2's isolated well carries X's carrier-rate swing into its deep n-well (NISO), which pa_core feeds from VBAT through a 510 ohm poly resistor and decouples with 14.7 pF in two tiles, so that this current returns inside the macro and not through the VBAT pin.

| Mode | VDDPA | VDDD | VBAT | EN | Carrier | Behaviour |
|---|---|---|---|---|---|---|
| Enabled | 1.1 to 1.3 V | 1.1 to 1.3 V | 3.0 to 3.6 V | high | 0 dBm | the table above |
| Held | 1.1 to 1.3 V | 1.1 to 1.3 V | 3.0 to 3.6 V | high | absent for more than about 1 ns, stopping and starting within 20 ps | the idle guard holds M1 open and VG2 at 0 and discharges X and Cb, and VDDD keeps drawing current while it holds. The output returns within 91 ns of the carrier |
| Disabled | 1.1 to 1.3 V | 1.1 to 1.3 V | 3.0 to 3.6 V | low | any | at most 0.85 uA from all rails at 85 C |
| Asleep | 0 | 0 | at most 3.6 V | low | absent | at most 2.3 nA from VBAT |

The gap rows hold the stress limits at every corner for gaps whose carrier stops and starts within 20 ps, at each corner's own VBAT, and the enable and no-carrier rows hold them as EN rises and falls with and without the carrier. A gap of about 1 ns whose carrier fades and returns over 0.1 to 0.2 ns, at ss and -20 C with both supplies at 1.3 V and VBAT at 3.3 V or more, is not caught by the guard and puts more than the lv limit across M1's drain and source. Drive EN with edges of 100 ns or less. After EN rises the idle guard waits about 40 ns at tt (25 to 61 ns over the corners) before it reads the carrier, so that rf_input's own start-up swing is not taken for one. The wait starts as the bias cell's ENB falls, and on EN edges of 0.5 us and longer rf_input may still be starting when it ends. A review's runs found no release there, since rf_input does not overshoot on such edges, but no bench of the project runs them.

VBAT must be up whenever VDDD is: raise VBAT before VDDD, and lower VDDD before VBAT. With VDDD at 1.3 V and VBAT at 0, the isolated wells of the bias cell forward-bias and VDDD drives 50 to 78 uA into VBAT (the sleep bench with sleep_vddd at 1.3 V and VBAT at 0, run by hand at tt, ss_cold, ff_cold and ff_hot, not in CI).

Asleep, the bias cell's MNH holds VBAT itself from drain to gate, 3.600 V at VBAT 3.6 V, which is the hv limit with no margin. VBAT must not rise above 3.6 V while VDDD is off. Where it may, keep VDDD up with EN low instead.

The resistances of pa_core's paths come from layout/pa_core.tcl at 8be73ec, on the kit's typical sheet, contact and via resistances, and are simulated as lumped resistors where the current flows. A decap bank's return is its plates' spread and joins to VSS's bus, with an equal share of the current in each tile.

| Path | Resistance | Limit | Unit |
|---|---|---|---|
| D's port to M2's drains | 0.051 | | ohm |
| M2's sources to X's port | 0.058 | | ohm |
| X's port to M1's drains | 0.076 | | ohm |
| M1's sources to VSS's port | 0.061 | | ohm |
| Switch path, D to VSS | 0.246 | 0.15, missed | ohm |
| VG2's decap to M2's gates | 0.228 | | ohm |
| VG2's decap to M2's gates, with the bank's return | 0.294 | 0.3 | ohm |
| Last inverter's output to M1's gates | 0.930 | 1.0 | ohm |
| VDDD to the last inverter's sources | 0.382 | | ohm |
| The last inverter's sources to VSS's bus | 0.390 | | ohm |
| VDDD's decap tiles to the VDDD stripe | 0.159 | | ohm |
| VBAT's first decap tile to the well's ring | 0.106 | | ohm |
| VDDD's decap bank to VSS's bus | 0.132 | | ohm |
| VG2's decap bank to VSS's bus | 0.066 | | ohm |
| VBAT's decap bank to VSS's bus | 0.182 | | ohm |
| The second VBAT tile to RN's head | 1.122 | | ohm |

## Curves

The curves come from the tree of dcd792c and were not redrawn since. That tree had no RN and no decap returns in the netlist, and its pa bench started from the guard's hold, which the table above puts 0.005 dB or less apart at tt.

![Drain and X waveforms at tt](waveforms_tt.png)

Drain D and node X over the last two carrier cycles at tt, from the pa bench with the extracted core, its path resistances, the idle guard, the harmonic block and the second VBAT tile (`make plots` in the tree of dcd792c). D peaks at 2.70 V and stands at 1.38 V as M1's gate crosses half its swing. X rises to 0.96 V while M2 is open.

![Output power and efficiency against the drain supply](supply_sweep.png)

Output power, drain efficiency and PAE against VDDPA from 1.1 to 1.3 V at tt with VDDD at 1.2 V. The solid lines are transistors with the extracted core (`make amam CORNER=tt`), and the dashed lines are the model from the model bench at tt, both run by `make plots` in the tree of dcd792c and drawn by doc/plots.py. Output power rises by 6.94 dB/V on transistors and 7.09 dB/V in the model, and each curve lies within 0.02 dB of a straight line. doc/amam.md holds the table at every corner.

![Output power across the band](band_tt.png)

Output power at 2.40, 2.44 and 2.48 GHz at tt, from the band bench with the extracted core (`make plots` in the tree of dcd792c). It falls from 11.90 to 11.78 dBm across the band, as in the CI run of dcd792c (0.11 dB flatness).

![pa_core layout](pa_core_layout.png)

pa_core as drawn by layout/pa_core.tcl at 1507965, 404.6 by 293.8 um (118,880 um2), redrawn with `make layout-png`. M2 sits in its isolated well of 54.09 by 50.67 um, between VG2's two spines, with VG2's bus below it and a TopMetal1 link down to the first of seven MIMs of 70 by 70 um that decouple VG2 (the lower rows). M1 and the last inverter lie to its right, with M1's gate spine between the arrays, and VSS's riser beside the inverter carries the VG2 rows' return up from the column between their first two tiles. Six MIMs on VDDD form the top row and the right column, the first beside the last inverter, and two MIMs on NISO sit above M2's well and the first VDDD tile, next to the ring that they decouple, with RN beside them at the VBAT port. Joins longer than 30 um are drawn in bars of at most 28 um, as the kit's slit rules ask. The core passes DRC and LVS in `signoff run signoff/core.toml`.

## Model

The model in belpae/model.py treats M1 and M2 as switches, each a table of its current against its terminal voltages, and solves the periodic steady state of the drain network with Newton's method on the map of one carrier period. M1's table runs over its gate from 0 to VDDD and over X from -0.15 to 1.6 V, and M2's over its gate to source up to VG2 and its drain to source from -0.3 to 3.6 V, so that M2 turns off as X rises. Both come from nested DC sweeps of the core that the bench simulates, in 25 mV steps, and the solver interpolates them bilinearly. It reads Ldc, Cp, the series arm with its harmonic block, the trap and the tank from the netlists, with their Q = 10 resistances from the inductor cell's own expression. Block runs at the same corner give everything else: Ron of M1 and M2, the two switch tables, the capacitance at D across its swing, the capacitance at X and its coupling to D, each MIM's capacitance, VG2, M1's gate over one cycle from the driver chain with D following the model's first solution, and the charge that the gate pushes into X as it switches. The block file records the corner's supply, at which `python3 -m belpae.model solve` runs unless `--vddpa` gives another drain supply. The model bench runs these, the model, and three pa runs one after another at VDDPA 1.1, 1.2 and 1.3 V with VDDD and VBAT at the corner's own. It prints the model less the transistors at each supply and the largest of the three in size, which the project holds to 0.5 dB (model_supply_range), and the difference at the corner's own supply, which the specification holds to 0.5 dB.
