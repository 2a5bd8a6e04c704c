# belpae

belpae is a 2.45 GHz Class-E power amplifier hard macro on IHP SG13G2, for the Bluetooth-band transmitter of a wearable patch. It takes a 0 dBm carrier from 50 ohm and delivers 10 dBm or more into a 50 ohm antenna port from a 1.2 V supply. The RF choke of the textbook stage is replaced by a finite DC-feed inductor, which is sized with the shunt capacitance and the excess reactance from the explicit polynomial design equations for 1 <= z <= 5 (RF CMOS Class-E Power Amplifier Design, master's thesis, National Chiao Tung University, 2007, Appendix 1, equations A.3 to A.5). The calculator in belpae/design.py reproduces that thesis's 2 nH worked example.

```
RFIN --[rf_input]--+--[drv_taper]--[ pa_core    ]--D--[out_match]-- RFOUT
        (VDDD)     |        ^ HOLD   M1 lv, M2 hv  |   Ldc from VDDPA,
                   |        |        last inverter |   L-match, H2 trap, block
                   +--[idle_guard]   decaps        X--[x_tank] Lx, Cb
                            |            ^ VG2
   EN --------------------[bias]---------+
                          (VBAT)
```

A tapered lv inverter driver squares the carrier and drives an lv switch M1 under an hv cascode M2, whose gate bias VG2 comes from an rhigh divider on the battery rail with a replica of M2 in its lower leg. Node X between M1 and M2 holds about 4 pF, so a series Lx and Cb from X to VSS (x_tank) tunes most of it out at the carrier and keeps it from loading the drain. An L-match with a second-harmonic trap at the port and a block parallel resonant at 4.9 GHz in its series arm steps the 50 ohm port up to the Class-E load, and its shunt and series elements are merged into the drain capacitance and the series arm. The trap alone detunes with the MIM corner, and the block keeps the second harmonic below -30 dBc at every corner.

An idle guard (idle_guard) watches the carrier ahead of the taper. When it has been absent for about 1 ns, whatever EN does, the guard holds M1 open through a block in the taper, turns VG2 off through the bias cell's enable path and then discharges X and Cb, so that the carrier never returns to a charged Cb, which would ring X to about twice its voltage as M1 first opens. With the carrier back it releases the driver once VG2 and Cb are low, and then the bias. The bias cell holds its node P at VDDD whenever it is disabled, so the first enable after power-up stays within the hv limit at VBAT 3.6 V. After EN rises the guard waits about 40 ns at tt before it reads the carrier, so that rf_input's own start-up swing is not taken for one, and a Schmitt trigger ends the wait cleanly with the carrier's ripple on VDDD. pa_core carries 44 pF of MIM decap on VDDD and 14.7 pF in two tiles on M2's deep n-well (NISO), which it feeds from VBAT through a 510 ohm poly resistor, so that the well's carrier current returns inside the macro. out_match carries 59 pF on VDDPA at the top of Ldc, so that the supply impedance of 1 nH and 0.1 ohm that every bench puts on each rail costs no output power.

pa_core (M1, M2, the last driver inverter and the decaps of VG2, VDDD and M2's deep n-well, with its feed from VBAT) is drawn by the Magic script layout/pa_core.tcl, and every bench simulates its extracted netlist. The script also figures the resistance of every path that carries carrier-rate current from its own geometry and the kit's typical sheet, contact and via resistances, which layout/paths.tcl holds with the rules for lines, columns and Activ that tests/test_paths_arithmetic.py checks, and the build puts those figures into the extracted netlist as lumped resistors. The other cells are simulated from their schematics. A switched-resistor model in belpae/model.py predicts the output power and its AM-AM curve against VDDPA from block runs at each corner.

doc/datasheet.md is the datasheet, with the block diagram, the ports, the electrical characteristics at every corner and the main curves. doc/amam.md records the AM-AM curve on transistors beside the model's.

## Results

Every figure below comes from `make test` (`bash .ci/run`) on a clean clone of commit 720765d with an empty HOME, and CI's cost below gives that run's time. The datasheet names the run of a92aeda, whose VSS rise stopped 0.3 um closer to the inverter's VSS stripe, and every row of this run is within 0.05 % of that run's, apart from guard_hold_no_carrier (2.835 against 2.832 mV). pa_core is its Magic layout, extracted with capacitance only, its parallel fingers merged and the layout script's path resistances added as lumped resistors, in every bench. The other cells are their schematics, so each row below is marked "extracted core". Every bench feeds VDDPA, VDDD and VBAT through 1 nH and 0.1 ohm. The corners are tt (1.2 V, 27 C), ss (1.1 V) and ff (1.3 V), each at -20 C and 85 C. The worst column names the corner of the worst value.

| Row | Limit | Worst | Corner | Range over corners | Status |
|---|---|---|---|---|---|
| pout_typ | at least 10 dBm | 11.8171 dBm | tt | 11.8171 dBm | met, extracted core |
| pout | at least 8 dBm | 9.671 dBm | ss_hot | 9.671 to 13.112 dBm | met, extracted core |
| drain_efficiency | at least 40 % | 45.4945 % | ss_hot | 45.495 to 53.164 % | met, extracted core |
| pae | at least 25 % | 31.5762 % | ss_hot | 31.576 to 40.384 % | met, extracted core |
| stress_lv | at most 1.4 V | 1.3801 V | ss_cold vdd=1.3 | 1.3603 to 1.3801 V | met, extracted core |
| stress_hv | at most 3.6 V | 2.89 V | ff_hot vdd=1.3 | 2.3132 to 2.89 V | met, extracted core |
| band_flatness | at most 1 dB | 0.1129 dB | tt | 0.1129 dB | met, extracted core |
| off_current | at most 2 uA | 0.853158 uA | ff_cold temp=85 | 0.015991 to 0.85316 uA | met, extracted core |
| power_typ | at most 45 mW | 38.1366 mW | tt | 38.1366 mW | met, extracted core |
| pae_typ | at least 40 % | 37.2224 % | tt | 37.2224 % | missed, extracted core (stretch) |
| h2_typ | at most -30 dBc | -50.1143 dBc | tt | -50.1143 dBc | met, extracted core (stretch) |
| startup | at most 1000 ns | 150.779 ns | ss_cold | 51.835 to 150.78 ns | met, extracted core |
| stability | at least 60 deg | 72.14 deg | ss_cold | 72.14 to 81.46 deg | met, extracted core |
| pout_mismatch | at least 10 dBm | 11.7372 dBm | tt sample 1 | 11.737 to 11.857 dBm | met, extracted core |
| model_agreement | at most 0.5 dB | 0.2393 dB | ff_hot | 0.0361 to 0.2393 dB | met, extracted core |
| model_supply_range | at most 0.5 dB | 0.2393 dB | ff_hot | 0.0539 to 0.2393 dB | met, extracted core |
| stress_lv_gap_long | at most 1.4 V | 1.3803 V | ss_cold vdd=1.3 | 1.3572 to 1.3803 V | met, extracted core |
| stress_hv_gap_long | at most 3.6 V | 2.883 V | ff_hot vdd=1.3 | 2.3025 to 2.883 V | met, extracted core |
| stress_lv_gap_enable | at most 1.4 V | 1.381 V | ss_cold vdd=1.3 | 1.3587 to 1.381 V | met, extracted core |
| stress_hv_gap_enable | at most 3.6 V | 2.8834 V | ff_hot vdd=1.3 | 2.3026 to 2.8834 V | met, extracted core |
| stress_lv_gap_short | at most 1.4 V | 1.3913 V | ss_cold vdd=1.3 | 1.3664 to 1.3913 V | met, extracted core |
| stress_hv_gap_short | at most 3.6 V | 3.0927 V | ss_cold vdd=1.3 | 2.315 to 3.0927 V | met, extracted core |
| stress_lv_no_carrier | at most 1.4 V | 1.3803 V | ss_cold vdd=1.3 | 1.3505 to 1.3803 V | met, extracted core |
| stress_hv_no_carrier | at most 3.6 V | 2.3174 V | ff_hot vdd=1.3 | 1.7202 to 2.3174 V | met, extracted core |
| stress_lv_no_carrier_vbat_max | at most 1.4 V | 1.3805 V | ss_cold vbat=3.6 vdd=1.3 | 1.361 to 1.3805 V | met, extracted core |
| stress_hv_no_carrier_vbat_max | at most 3.6 V | 2.3219 V | ss_hot vbat=3.6 vdd=1.3 | 2.3195 to 2.3219 V | met, extracted core |
| guard_hold_no_carrier | at most 0.1 V | 0.002835488 V | ss_hot | 0.0019361 to 0.0028355 V | met, extracted core |
| stress_lv_burst | at most 1.4 V | 1.3958 V | ff_hot vdd=1.3 | 1.3644 to 1.3958 V | met, extracted core |
| stress_hv_burst | at most 3.6 V | 3.3207 V | ff_hot vdd=1.3 | 2.7224 to 3.3207 V | met, extracted core |
| stress_lv_burst_vbat_max | at most 1.4 V | 1.3809 V | ss_cold vbat=3.6 vdd=1.3 | 1.3639 to 1.3809 V | met, extracted core |
| stress_hv_burst_vbat_max | at most 3.6 V | 3.3226 V | ss_hot vbat=3.6 vdd=1.3 | 3.2985 to 3.3226 V | met, extracted core |
| guard_hold_after_bursts | at most 0.1 V | 5.537404e-06 V | ff_hot vdd=1.3 | 8.1641e-08 to 5.5374e-06 V | met, extracted core |
| stress_lv_vswr | at most 1.4 V | 1.3717 V | ss_cold vdd=1.3 | 1.3548 to 1.3717 V | met, extracted core |
| stress_hv_vswr | at most 3.6 V | 2.8788 V | ff_cold vdd=1.3 | 2.3754 to 2.8788 V | met, extracted core |
| stress_lv_vbat_max | at most 1.4 V | 1.3805 V | ss_cold vbat=3.6 vdd=1.3 | 1.3603 to 1.3805 V | met, extracted core |
| stress_hv_vbat_max | at most 3.6 V | 2.9234 V | ss_hot vbat=3.6 vdd=1.3 | 2.8733 to 2.9234 V | met, extracted core |
| h2 | at most -30 dBc | -36.9729 dBc | ss_cold | -50.114 to -36.973 dBc | met, extracted core |
| vbat_carrier | at most 1 mA | 0.391746 mA | ff_cold | 0.15586 to 0.39175 mA | met, extracted core |
| gap_recovery | at least -1 dB | -0.394946 dB | ss_hot | -0.39495 to -0.0026854 dB | met, extracted core |
| idle_current | at most 10 uA of VDDPA current with EN high and no carrier | 0.0182319 uA | ff_hot | 2.3342e-05 to 0.018232 uA | met, extracted core |
| idle_current_mismatch | at most 10 uA, as idle_current | 0.000103174 uA | tt sample 5 | 9.2637e-05 to 0.00010317 uA | met, extracted core |
| sleep_current | at most 2 uA | 0.00226804 uA | ff_hot vbat=3.6 | 0.00018535 to 0.002268 uA | met, extracted core |
| stress_lv_sleep | at most 1.4 V | 0.1857 V | ss_cold vbat=3.6 | 0.0008 to 0.1857 V | met, extracted core |
| stress_hv_sleep | at most 3.6 V | 3.6 V | tt vbat=3.6 | 3.6 to 3.6 V | met, extracted core |

signoff/core.toml and signoff/belpae.toml both end SIGNOFF PASS. belpae.toml meets all 42 of its gating rows and catches all eleven of its planted faults, and core.toml its one. The merged fingers of the extracted core share one mismatch draw, so we expect the mismatch rows to overstate pa_core's part of the spread. signoff/core.toml passes drc, lvs and pex on the drawn pa_core and simulates the same netlist with its path resistors, with Ron of M1 plus M2 at most 4.370 ohm (ss_hot, 4.5 ohm allowed). Review finding L1 records a wide-metal gap (Mn.f) that this drc does not report.

The stress rows leave 4.2 mV of margin to the lv limit, on the idle guard's MNC as it holds again after a 10 ns burst at ff_hot (stress_lv_burst), and 8.7 mV over carrier gaps (the guard's squarer MNS as the carrier returns after a 1 ns gap at ss_cold). They leave 0.28 V to the hv limit, on the bias cell's MNH after a 1 ns burst at ss_hot and VBAT 3.6 V. The gap rows hold for gaps whose carrier stops and starts within 20 ps, at each corner's own VBAT. A gap of about 1 ns whose carrier fades and returns more slowly can pass the lv limit, as the datasheet states. With EN rising and falling and RFIN silent, the largest lv pair is 1.3805 V (ss_cold, VBAT 3.6 V) and HOLDB stays below 2.9 mV. Into VSWR 3:1 the largest pairs are 1.3717 V (ss_cold) and 2.8788 V (ff_cold). The second harmonic is -36.97 dBc at worst (ss_cold). The carrier current at the VBAT pin is 0.16 to 0.39 mA peak. After a 5 ns gap the output is back within 1 dB of its level before the gap in 23 ns at ff_cold to 90 ns at ss_cold (gap_return's recover_ns), and gap_recovery reads it 80 to 100 ns after the carrier returns. Asleep at VBAT 3.6 V, the bias cell's MNH holds VBAT itself from drain to gate, exactly the hv limit, which the datasheet states.

`make layout` prints each path's resistance and the current per via or contact that the pa bench's rms currents at ff_hot put through it. Each line is figured from the layers drawn over it, piece by piece between their ends, and M1's and M2's poly fingers count. The switch path from D to VSS is 0.246 ohm with contacts and Activ, above its 0.15 ohm limit, and stays in signoff/pending with three recorded attempts. M1's gate path is 0.930 ohm (1 allowed), of which the poly fingers take 0.175 ohm. Each decap bank's return to VSS's bus comes from a nodal solve of its plates' joins with an equal share in each tile, and the merged netlist carries it as a resistor under the bank: 0.132 ohm for VDDD, 0.066 ohm for VG2 and 0.183 ohm for VBAT. VG2's path from its decap to M2's gates is 0.228 ohm, and 0.294 ohm with its return (0.3 allowed). The last inverter's VDDD and VSS paths are 0.38 and 0.39 ohm, and the VDDD and VBAT decap straps 0.159 and 0.106 ohm, all from `make layout` in the run named above. RN's strap from the second VBAT tile to its head is 1.12 ohm, beside RN's 510 ohm. No cut of the paths that the script rates carries more than its rated current. The decap straps' via stacks are not rated yet.

The planted faults are caught. The idle guard's wait after EN rises left out puts 1.5412 V on the guard's MNC at ss_cold with no carrier and fails stress_lv_no_carrier at four corners. Its discharge left out holds the output off after the gap and fails gap_recovery at every corner (-96.3 to -107.1 dB). The VG2 pull-down gated by EN and the series inductor Ls drawn ten times too large fail pout_typ, M2's body taps left out fail lvs, and VG2 drawn through one via1 cut fails `make layout` on the script's own limit and, drawn past that limit, fails drain_efficiency at four corners on the simulated resistance alone. The five changes of the model each fail tests/test_model.py.

The stretch row pae_typ, which gates nothing, is missed at 37.22 %, 2 points of it the harmonic block's price, and signoff/pending keeps it and the switch path's figure with their reasons. Each design failure is in doc/failures.md. The review findings and the runs that cover them are in doc/design_review.rst.

## Use

```
make          # netlists from the schematics, then the pa bench at typical
make test     # unit tests, then signoff run on every configuration in signoff/
```

The gaps bench stops and starts the carrier with EN high in three sequences, one after another in one run a corner: gaps of 1 and 5 ns after the first carrier since power-up (short), a gap of 500 ns (long), and gaps of 50 ns with EN falling inside the second (enable). gap_return times the output's return after a 5 ns gap. They run under `python3 -m belpae.stressrun`, which saves only the nodes of the kit's transistors, since saving every node writes the models' internal nodes as well, about 2 GB a run, and then prints the stress reader's figures. For gaps it prints them for each sequence's time window (`--window NAME FROM TO`, in ns), as short_lv_max_v, long_lv_max_v and so on, which the rows stress_lv_gap_short to stress_hv_gap_enable read. Each window opens before its first gap, and the short one holds the power-up. The vswr bench, under the same command, steps a load of VSWR 3:1 through 0, 90, 180 and 270 degrees in one run and prints the output power at each phase, with its stress read from 30 ns on (`--window phases 30 170`). The bursts bench releases the guard with carrier bursts of 1, 3, 10 and 20 ns from its hold with EN high, 100 ns apart, and the no_carrier bench raises and lowers EN with RFIN silent. The pa, band, gap_return and vswr benches start from the guard's released state, with VG2 held at its operating point through a hold that fades out over about 30 ns as the carrier starts, since from the guard's hold VG2 was still short of its settled value after 200 ns at ss. That start is no state of the macro, and the gaps and bursts benches hold the first carrier from the hold. The sleep bench holds VDDD and VDDPA at 0 V with VBAT up, and with `--at sleep_vddd=1.3 --at vbat=0` it runs the reversed supply order.

`make layout` draws pa_core in Magic, prints every path's resistance and writes them to build/layout/pa_core_paths.txt, and fails where a path passes its limit and signoff/pending does not list it. `make extract` extracts it, merges its parallel fingers, since Magic writes each of its 620 fingers as a device and a transient then runs fifteen times slower, and adds the path resistances as lumped resistors. `make extract-drawn` does the same for whatever build/layout holds. `make core` runs the pa_core block bench (Ron of M1 plus M2, the capacitances at D and X) on the drawn core at ss_cold, `make pa CORNER=ss_hot` runs the pa bench at another corner, and `make model CORNER=ss_hot` runs the model bench (the block runs with the switch tables, the model with its AM-AM curve, and pa runs at VDDPA 1.1, 1.2 and 1.3 V one after another). The block runs' decks are benches/blocks/model_*.sp, whose places {{name}} belpae/model.py fills, and the bench prints one solve's time against one pa run's at the corner's own supply (solve_seconds, pa_run_seconds and speed_ratio). `python3 -m belpae.model solve` reruns the model on a model bench run's blocks.txt and cells.spice at the supply that blocks.txt records. `python3 -m belpae.design --sweep` prints the calculator's lossy sweep. `make phases` (the enable edges at eight carrier phases), `make crossings` (each block's shortest bench at four crossed cases) and `make amam CORNER=ss_hot` (Pout, DE and PAE against VDDPA from 1.1 to 1.3 V with VDDD at the corner's supply, with the slope of Pout and its largest deviation from a straight line) run outside CI. All three run their benches through `signoff sim` with `--at` parameters (belpae/runs.py), so that each run folder is set up as sign-off sets it up, and read the run folders afterwards. doc/crossings.md and doc/amam.md record them. `make layout-png` redraws doc/pa_core_layout.png with KLayout's Python module and Pillow. `make plots` runs the pa and band benches at tt, `make amam` and the model bench at tt, and draws doc/waveforms_tt.png (D and X over the last two carrier cycles), doc/band_tt.png (Pout at 2.40, 2.44 and 2.48 GHz) and doc/supply_sweep.png (Pout, DE and PAE against VDDPA beside the model's curve). It needs matplotlib, and `make layout-png` needs Pillow, which requirements.txt leaves out since CI draws nothing.

The project needs the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), xschem, ngspice, Magic, netgen, KLayout and `signoff`, the sign-off command of these machines, and Python 3 with numpy and pytest (requirements.txt). `signoff` judges every row of signoff/belpae.toml, which includes the specification's limits in signoff/belpae.limits.toml, and the drawn pa_core in signoff/core.toml (drc, lvs, pex and its Ron). Only its last line SIGNOFF PASS is signed off. While a row of the specification stands in signoff/pending, its verdict is SIGNOFF OPEN.

## CI's cost

A clean-clone `.ci/run` must stay within 150 CPU minutes, so that it also lands on a machine of 2 cores, and it prints its own CPU time at its end (ci_cpu_minutes). Each row runs its bench at each of its corners, once for each combination of its `at` values and once for each mismatch sample, and each planted fault runs its row again at that row's corners. At ff_cold and ff_hot the corner's own supplies are 1.3 V and VBAT 3.6 V, so there the enable and no_carrier benches run the same case twice.

The clean-clone run of 720765d named above took 127.5 CPU minutes and 20.9 minutes on 8 cores (user 7,576 s and system 72 s, read by `/usr/bin/time` around .ci/run), within the 150 allowed. The same runs took 133.7, 151.8, 159.6 and 142.9 CPU minutes in the runs of a92aeda, 3415977, ddbd6f6 and c81b1c4, since the machine's speed varies from run to run. The table lists each bench's runs in the run of 720765d, the carrier-on time of one run and the mean time of one run. Each run is one ngspice process of one thread, and with eight of them on eight cores its wall time, from its folder's first file to its last, stands in for its CPU time. The faults ran the pa bench 7 more times, gap_return 5 and no_carrier 5, which the table leaves out.

| Bench | Runs | Carrier on a run (us) | Time a run (s) | Time in all (min) |
|---|---|---|---|---|
| gaps | 5 | 1.214 | 547 | 45.6 |
| enable | 13 | 0.41 | 144 | 31.3 |
| model | 5 | 0.182 | 113 | 9.4 |
| vswr | 5 | 0.17 | 85 | 7.1 |
| pa | 15 | 0.05 | 24 | 6.0 |
| gap_return | 5 | 0.16 | 65 | 5.4 |
| bursts | 8 | 0.034 | 34 | 4.6 |
| no_carrier | 13 | 0 | 14 | 3.0 |
| off | 5 | 0.1 | 21 | 1.7 |
| band | 1 | 0.15 | 82 | 1.4 |
| idle | 15 | 0 | 2 | 0.5 |
| sleep | 5 | 0 | 1 | 0.1 |
| loop | 5 | 0 | 0 | 0.0 |

The model bench's carrier is its three pa runs at VDDPA 1.1, 1.2 and 1.3 V and two driver runs of 40 cycles. In all, the benches of the table simulate 15.6 us of carrier, and the faults 1.2 us more. The run of dcd792c took 178 CPU minutes. One gaps deck a corner, the enable bench through the stress reader, settled starts of the pa, band, gap_return and vswr benches, the off bench over 100 ns and a 20 ps step cap in the gaps and bursts benches brought it down, while the no_carrier and bursts benches were added. doc/failures.md records the cuts that changed their figures and were not kept.
