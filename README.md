# belpae

belpae is a 2.45 GHz Class-E power amplifier hard macro on IHP SG13G2, for the Bluetooth-band transmitter of a wearable patch. It takes a 0 dBm carrier from 50 ohm and delivers 10 dBm or more into a 50 ohm antenna port from a 1.2 V supply. The RF choke of the textbook stage is replaced by a finite DC-feed inductor, which is sized with the shunt capacitance and the excess reactance from the explicit polynomial design equations for 1 <= z <= 5 (RF CMOS Class-E Power Amplifier Design, master's thesis, National Chiao Tung University, 2007, Appendix 1, equations A.3 to A.5). The calculator in belpae/design.py reproduces that thesis's 2 nH worked example.

A tapered lv inverter driver squares the carrier and drives an lv switch M1 under an hv cascode M2, whose gate bias VG2 comes from an rhigh divider on the battery rail with a replica of M2 in its lower leg. Node X between M1 and M2 holds about 4 pF, so a series Lx and Cb from X to VSS (x_tank) tunes most of it out at the carrier and keeps it from loading the drain. An L-match with a second-harmonic trap steps the 50 ohm port up to the Class-E load, and its shunt and series elements are merged into the drain capacitance and the series arm.

pa_core (M1, M2, the last driver inverter and the VG2 decap) is drawn by the Magic script layout/pa_core.tcl, and every bench simulates its extracted netlist. The other cells are simulated from their schematics.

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

| Port | Direction | Range | Function |
|---|---|---|---|
| RFIN | input | 0 dBm, 2.40 to 2.48 GHz | carrier, AC-coupled inside |
| RFOUT | output | 50 ohm load | DC-blocked output |
| EN | input | 0 or VDDD | high enables the amplifier |
| VDDPA | supply | 1.1 to 1.3 V | drain feed |
| VDDD | supply | 1.1 to 1.3 V | driver and enable logic |
| VBAT | supply | 3.0 to 3.6 V | cascode bias and isolation wells |
| VSS | ground | | |

## Results

Every figure below comes from the schematic (no block is drawn yet), from `signoff run signoff/belpae.toml` in `make test` on a clean clone of commit 686697c with an empty HOME (6.2 minutes on 8 cores). The corners are tt (1.2 V, 27 C), ss (1.1 V) and ff (1.3 V), each at -20 C and 85 C. The worst column names the corner of the worst value.

| Row | Limit | Worst | Corner | Range over corners | Status |
|---|---|---|---|---|---|
| pout_typ | at least 10 dBm | 11.238 dBm | tt | 11.238 to 11.238 dBm | met on the schematic |
| pout | at least 8 dBm | 9.2069 dBm | ss_hot | 9.2069 to 12.461 dBm | met on the schematic |
| drain_efficiency | at least 40 % | 38.268 % | ss_hot | 38.268 to 45.691 % | missed on the schematic |
| pae | at least 25 % | 25.084 % | ss_hot | 25.084 to 32.661 % | met on the schematic |
| stress_lv | at most 1.4 V | 1.367 V | ss_cold vdd=1.3 | 1.3391 to 1.367 V | met on the schematic |
| stress_hv | at most 3.6 V | 2.8885 V | ff_hot vdd=1.3 | 2.3131 to 2.8885 V | met on the schematic |
| band_flatness | at most 1 dB | 0.1198 dB | tt | 0.1198 to 0.1198 dB | met on the schematic |
| off_current | at most 2 uA | 1.1293 uA | ff_cold temp=85 | 0.021981 to 1.1293 uA | met on the schematic |
| power_typ | at most 45 mW | 40.956 mW | tt | 40.956 to 40.956 mW | met on the schematic |
| pae_typ | at least 40 % | 30.025 % | tt | 30.025 to 30.025 % | missed on the schematic (stretch) |
| h2_typ | at most -30 dBc | -35.766 dBc | tt | -35.766 to -35.766 dBc | met on the schematic (stretch) |
| startup | at most 1000 ns | 85.892 ns | ss_hot | 20.848 to 85.892 ns | met on the schematic |
| stability | at least 60 deg | 63.92 deg | ss_cold | 63.92 to 73.5 deg | met on the schematic |
| pout_mismatch | at least 10 dBm | 11.171 dBm | tt sample 1 | 11.171 to 11.28 dBm | met on the schematic |
| model_agreement | at most 0.5 dB |  |  |  | not measured |
| idle_current | at most 10 uA | 1.4677 uA | ff_hot | 0.16313 to 1.4677 uA | met on the schematic |
| idle_current_mismatch | at most 10 uA | 0.21713 uA | tt sample 6 | 0.21398 to 0.21713 uA | met on the schematic |

Rows still open, with their reasons and best figures, are in signoff/pending, and each design failure is in doc/failures.md. The review findings and the runs that cover them are in doc/design_review.rst.

## Use

```
make          # netlists from the schematics, then the pa bench at typical
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make layout` draws pa_core in Magic and prints the switch path's metal resistance, failing at 0.15 ohm. `make extract` extracts it and merges its parallel fingers, since Magic writes each of its 614 fingers as a device and a transient then runs fifteen times slower. `make core` runs the pa_core block bench (Ron of M1 plus M2, the capacitances at D and X) at ss_cold, and `make pa CORNER=ss_hot` runs the pa bench at another corner. `python3 -m belpae.design --sweep` prints the calculator's lossy sweep. `make phases` (the enable edges at eight carrier phases) and `make crossings` (each block's shortest bench at four crossed cases) run outside CI, and doc/crossings.md records them. `make layout-png` redraws doc/pa_core_layout.png with KLayout.

The project needs the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), xschem, ngspice, Magic, netgen, KLayout and `signoff`, the sign-off command of these machines, and Python 3 with numpy and pytest (requirements.txt). `signoff` judges every row of signoff/belpae.toml, which includes the specification's limits in signoff/belpae.limits.toml, and the drawn pa_core in signoff/core.toml (drc, lvs, pex and its Ron). Only its last line SIGNOFF PASS is signed off. While rows stand in signoff/pending, its verdict is SIGNOFF OPEN.
