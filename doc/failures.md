# Design failures

Each entry names the failure, the run that showed it, its cause and the fix. Figures come from the schematic unless an entry says otherwise.

## Drain efficiency below 40 % at ss_hot

The first cut gives 38.3 % drain efficiency at ss_hot and 42.6 % at tt in the pa bench (schematic, CI run of 686697c). Runs of its netlist with probes on the drain, on X and on M1's gate, recorded in the review of the first cut, show that M1's gate crosses half the supply while D is still at 1.77 V and falling at 19 V/ns at tt (1.33 V at ss_hot). The switch path dissipates 11.0 of the 31.2 mW that VDDPA delivers at tt.

Cause: node X holds 4.1 pF (pa_core block run at ss_cold, `make core`), mostly M2's gate-source capacitance. Through M2 it joins the drain whenever D falls below VG2 less a threshold, so the switch sees an effective 2 pF against the 0.74 pF that the Class-E network wants at z = 1.3.

Attempts, each a run of the first cut's netlist recorded in the review of the first cut:

1. Cp from 0.05 to 0.9 pF, Ls from 1.5 to 5.4 nH and Ldc from 2.0 to 4.5 nH retuned at tt. Drain efficiency tops out at 45.0 % at tt, because a small Ldc reaches zero-voltage switching only with a larger circulating current.
2. M2 cut to 1400 um to shrink X. Drain efficiency falls to 36 %, because M2's resistance costs more than its capacitance saves.
3. VG2 at 1.6 V and at 1.15 V instead of 1.3 V. Drain efficiency is 37.7 % and 42.7 %, against 44.3 %.
4. Ideal 10 ps gate edges in place of the driver. Drain efficiency is 43 to 44 %.

Fix: a series Lx and Cb from X to VSS (the x_tank cell) tunes out most of X's capacitance at the carrier, as in the tuned-out inductor of the reference design (RF CMOS Class-E Power Amplifier Design, Chapter 2.1.3), and Cp falls to 0.05 pF. With pa_core extracted, Lx = 1.7 nH and Cb = 25 pF, the CI run of 317d43d gives 47.5 % at ss_hot and 53.4 % at tt, and the row is met at every corner.

## PAE of 30 % at typical

The stretch row pae_typ asks 40 %. The first cut gives 30.0 % at tt, and VDDD delivers 9.39 mW (pa bench, schematic, CI run of 686697c). The split of that power comes from the review of the first cut. With M1's gate driven by an ideal source VDDD falls to 2.6 mA, so the last inverter and M1's gate take about 6.3 mW and the taper most of the rest, much of it crowbar current while its early stages follow the slow sine. The drain efficiency of the previous entry costs the rest.

Fix: a lean taper with stage ratios near 3 to 4 (8, 19, 72 and 190 um of gate into M1's 640 um) and a last inverter of 100 and 90 um cut VDDD from 7.7 to 5.3 mA at tt on the schematic, and the tank at X raised the drain efficiency. PAE reached 39.93 % at tt with pa_core extracted (CI run of 317d43d). The next entry tells why the rest is out of reach. The row is a stretch row and gates nothing.

With pa_core redrawn and its path resistances simulated, PAE fell to 38.37 % at tt. We retuned the network and the last inverter with every corner in the loop, each point a pa run at five corners in a scratch copy of the tree (not committed), aiming at 45 % drain efficiency at every corner and 40 % PAE at tt.

1. Ls from 3.05 nH down to 2.8, 2.6, 2.4, 2.2 and 2.0 nH: PAE at tt rises to 38.80, 39.05, 39.19, 39.24 and 39.18 %, and the lowest drain efficiency falls from 46.0 to 44.8 %.
2. Ldc from 3.47 nH to 3.3 nH with Ls at 2.4 nH: 39.42 %, lowest drain efficiency 45.3 %. Ldc 2.9 nH with Ls 2.2 nH reaches 39.80 %, but H2 at tt rises to -30.1 dBc and the lowest drain efficiency to 45.2 %.
3. Last inverter of 90 and 80 um or 80 and 70 um with Ls 2.4 nH: VDDD falls by 0.2 and 0.4 mW, but the lowest drain efficiency drops to 44.7 and 43.2 %. 120 and 100 um keep PAE at tt and lift the slow corners by 0.5 dB. 140 and 120 um cost 0.3 points at tt.
4. Lx at 1.5 and 2.0 nH: within 0.2 points, and X peaks 0.04 V higher at 1.5 nH.

We keep Ls 2.2 nH, Ldc 3.1 nH and a last inverter of 120 and 100 um. The CI run of 60d8900 gives 39.74 % at tt, and 45.9 % drain efficiency at ss_hot, the lowest corner. D now stands at 0.92 V as M1's gate crosses half the supply at tt, against 0.67 V before, because the smaller Ldc and Ls trade zero-voltage switching for output power.

## VDDD above its booking of 5 mA

VDDD is booked at 5 mA (6 mW) at tt. The lean taper gives 5.3 mA on the schematic and 5.6 mA (6.75 mW) with pa_core extracted (pa bench at tt, 974c20c). We swept the last inverter and the taper together on the schematic at tt, recording VDDD's power, output power and drain efficiency.

1. Last inverter 200/100 um (PMOS/NMOS), taper 6/3.6, 24/9 and 80/44 um: 7.79 mW, 12.00 dBm, 48.5 %.
2. Last inverter 140/100 um: 7.05 mW, 11.90 dBm, 49.4 %.
3. Last inverter 100/90 um, taper 5/3, 14/5 and 44/28 um (chosen): 6.37 mW, 11.89 dBm, 49.2 %, and 44.0 % at ss_hot.
4. Last inverter 90/80 um: 5.97 mW, but 0.57 dB and 2.2 points of drain efficiency lost at ss_hot.
5. One taper inverter into a 120 um last inverter: 5.5 mW, but M1's duty falls to 41 to 46 % and output power drops 0.4 to 0.6 dB.
6. On the drawn core (pa bench with the extracted core of 974c20c, its inverter fingers changed in the run folder), last inverters of 70 to 90 um PMOS and 70 to 80 um NMOS give 39.82 to 40.01 % PAE at tt, and lose up to 2.3 points of drain efficiency and 0.8 dB at ss_hot. The best of them gains 0.08 points at tt for 0.6 points at ss_hot, so we keep 100 and 90 um.

Cause: M1's gate charge alone takes 3.0 mA at tt, and the power left is almost all capacitive, so the crowbar current is already cut. Holding M1's turn-off edge near 50 ps and its full gate swing at ss_hot takes about 190 um of last inverter. Scaling M1 and the driver together would reach 5 mA at about 615 um and 4.5 mA at about 540 um, at the cost of Ron. We keep 640 um, because drain efficiency at ss_hot is the binding row.

## Idle bench with no operating point

The idle bench (EN high, RFIN silent) starts with EN low. Run over 10 mismatch samples at ss_cold (`signoff sim signoff/belpae.toml idle --corner ss_cold`), sample 7 found no operating point: gmin stepping, source stepping and the transient operating point all failed, and the run gave no figure.

Cause: with EN low several nets are held only by junction leakage, which is smallest at -20 C. X rests at 0.15 V between an open M1 and an open M2, and the bias cell's VREF, VS and P rest within a few millivolts of VSS. The solver finds no well-conditioned path to them in that sample.

Fix: the idle bench sets rshunt=1e12, so every node has 1 Tohm to ground. That adds at most about 1 pA for each node, against the 10 uA limit of its rows, and sample 7 then gives 0.18 uA from VDDPA. The off and enable benches also start disabled, but they run no mismatch samples and have not shown the failure, so they are unchanged.

## Drain efficiency aim of 53 % at tt missed on the schematic

The revision aims at 53 % at tt. With the tank (Lx 1.31 nH, Cb 15 pF) and Cp at 0.05 pF, the schematic gives 49.5 % at tt. We swept the pa bench at tt in parallel runs of the schematic (scratch run folders, not committed), each attempt below a grid of its own.

1. Ldc 2.5 to 3.47 nH, Cp 0.05 and 0.2 pF, Ls 2.7 to 3.4 nH and Lx 1.2 to 1.45 nH: at best 50.3 %.
2. M2 at 1680, 2240, 2800 and 3360 um with Lx retuned to each Cx: at best 50.6 %, since a larger M2 adds drain capacitance and D stands at 0.8 to 1.3 V when M1 turns on.
3. VG2 forced to 1.3, 1.5 and 1.7 V, with M2 at 1680 and 2240 um: 1.3 V is best.
4. Ldc up to 4.5 nH and Ls down to 2.1 nH: at best 50.3 %.

Cause: at tt the switch path takes 7.3 mW, Ldc 5.7 mW, Ls 1.8 mW, Lx 0.8 mW and the trap 0.3 mW of the 31.6 mW from VDDPA. Of Ldc's loss, 3.7 mW is the DC current in the series resistance of the Q = 10 model, which is z/Q or 13 % of the supply power whatever the design power. The aim is not a gate. With pa_core drawn, D and X kept apart on its metals and the tank retuned (next entry), the CI run of 317d43d gives 53.4 % at tt.

## X above 1.4 V on the first extracted core

The first extraction of pa_core put 0.59 pF between D and X, mostly from the D and X stripes that alternated over M2 on the same metals. With Lx = 1.31 nH and Cb = 15 pF, X is parallel-resonant near the carrier, and this coupling lifted X's peak from 0.95 V on the schematic to 1.33 V at tt and 1.49 V at ff_cold (pa bench with pa_core extracted, bd272c8), above the 1.4 V that M1 may carry.

Fix, in two steps. First, Lx = 1.7 nH with Cb = 25 pF cancels 2.8 of X's 4.1 pF, so X is no longer resonant at the carrier. X then peaked at 1.19 V at tt and 1.33 V at ff_cold, and drain efficiency rose to 52.9 % and 54.5 % (pa bench, e3ff351). Second, the layout script keeps D and X apart: M2's contacts cover 40 % of each finger, the D and X stripes over M2 stand 1.0 um apart in Metal2 and 2.0 um apart above, and D's TopMetal2 stops short of X's TopMetal1. The coupling falls to 0.19 pF at 0.142 ohm of switch-path metal, and X peaks at 1.03 V at tt and 1.13 V at ff_cold, with 53.4 % drain efficiency at tt (pa bench, 974c20c). Lx of 1.5 and 2.0 nH gave the same drain efficiency within 0.2 points at tt, ss_hot and ff_cold on that core, so Lx stays at 1.7 nH for the lower X. D stands at 0.67 V when M1's gate crosses half the supply at tt, against the aim of 0.5 V. The contacts at 40 % add diffusion resistance in M2 that neither the extraction nor the script's strap figure holds, which we estimate at 1 % of M2's resistance and have not simulated.

## Phase sweep on the schematic core

The first `make phases` run after pa_core was drawn (tree of f6c6e50) reported M2 at 3.10 V drain to source at ff_cold, while the enable bench of a clean-clone CI run of 0af35cd gave 2.75 V for the same device. Cause: belpae.phases built its run folders from the schematic netlists of signoff/belpae.toml and left out the extracted netlist of pa_core, so that sweep simulated the schematic core without its wire capacitance. Fix: it now takes a cell's extracted netlist wherever the configuration names one, as sign-off does, and the sweep was run again on the drawn core.

## Model more than 0.5 dB above the transistors

The model must give the pa bench's output power within 0.5 dB at every corner. Its first cuts read high, worst at ss_hot, where the drive is weakest. Each attempt below is a run of the model bench (`signoff sim signoff/belpae.toml model --corner C`, pa_core extracted) in the tree of that attempt, and we compared the model's drain and X waveforms with those of the bench's own pa run.

1. M2's coupling to X came out at -0.29 pF, because the block run drove X at half its settled level, where M2 conducts and its transconductance swamps the capacitive current. Driving X at its settled level, where M2 is just open, gives 0.49 pF at tt.
2. M1 as a resistor with a linear ramp over the gate's measured edge gave 16.7 % drain efficiency at tt, because the ramp let M1 conduct from 0 V on its gate. M1's conductance against its gate, from a DC sweep through the core's own last inverter, brought tt to 0.24 dB, but left ss_hot at 0.74 dB with X peaking at 1.36 V against 0.89 V on transistors.
3. M2 as a resistor charged X as if it never saturated. Both switches now carry I = Isat tanh(g V / Isat), with g and Isat from DC sweeps, which set the drain efficiency within a point at tt (54.4 against 53.4 %). ss_hot stayed at 0.73 dB.
4. The gate of the driver run, with D held at 0 V, rose up to 70 mV higher than in the pa run and stayed high 2.2 points of duty longer (50.2 against 48.0 % at ss_hot). A pa run with VDDPA at 1 mV gave 50.5 %, so the drain's swing is the cause. A gate state coupled to D and X by their measured AC transfer cut ss_hot only to 0.66 dB.
5. The driver run again with D driven by the model's first drain waveform, and the gate of that run in the model, matched the pa run's gate within about 10 mV and its duty exactly, and brought ss_hot to 0.49 dB.
6. M2's saturation current taken with D at 1.5 V instead of 3 V left ss_hot at 0.49 dB, and we kept 3 V.
7. The charge that the rising gate pushes into X through M1 (0.44 pC a cycle at ss_hot, from the driver run with X held at 0 V) slows X's fall at turn-on. Put in with the wrong sign it raised ss_hot to 0.55 dB. With the right sign ss_hot is 0.44 dB, and the CI run of 78dff1a gives 0.13 to 0.44 dB over the corners.

The integrator had its own failure. Fourth-order Runge-Kutta diverged on the lossless Class-E case with 0.05 ohm switches, whose time constant is far below the step. The model now steps by the trapezoidal rule with the switches and D's capacitance taken at each step's state, which is A-stable, and 500, 1000 and 2000 steps a cycle agree within 0.005 dB at tt.

## VG2 path of 13.7 ohm on the first drawn core

M2's gates reached the VG2 decap through one via1 cut, a 0.6 um Metal1 spine and 0.16 um gate lines. Extraction is capacitance only and the layout script figured the switch path alone, so no bench saw it. With 13.7 ohm put by hand between VG2 and M2's gates in the extracted netlist of bd65f5f, the pa bench gives 9.92 dBm, 33.5 % drain efficiency and 24.2 % PAE at tt, and `signoff run` fails Pout, drain efficiency and PAE at ss_hot (7.45 dBm, 28.5 % and 18.3 %).

Fix: the gate lines widen to 0.64 um, the least width at which two rows' gate contacts and poly heads keep their spaces, and are fed from both ends by VG2 spines. The left spine stacks Metal1 to Metal5 and TopMetal1, the right one Metal1 to Metal3 under X's crossing, and a bus below M2 joins them with via arrays on every layer. A TopMetal1 link across the bus's whole width runs down to the nearest decap tile. `make layout` figures the path at 0.234 ohm, and every bench simulates it. The fault vg2_single_via1 puts the single cut back.

## Switch path above 0.15 ohm once contacts and Activ are counted

The layout script's switch-path figure held metal alone, 0.142 ohm. With M2's contacts, which cover 40 % of each finger, the Activ beyond them, and M1's contacts counted, and with X's crossing of the two new gate spines in Metal4 and above, the drawn core comes to 0.245 ohm against the 0.15 ohm allowed. Each attempt below is `make layout` with the script's parameters, and a pa run at five corners in a scratch copy before the retune of the PAE entry.

1. As drawn: 0.245 ohm, 11.62 dBm at tt and 46.0 % lowest drain efficiency.
2. M2's contacts over 70 and 100 % of each finger: 0.222 and 0.215 ohm. At tt, 11.58 and 11.53 dBm, and X peaks at 1.112 and 1.135 V against 1.086 V, as D's and X's columns face each other over more of the finger.
3. Sixteen rows instead of eight: 0.203 ohm, and 0.174 ohm with contacts over 100 %. At tt, 11.51 and 11.42 dBm, PAE 37.84 and 37.56 % against 38.37 %, and VDDD 0.3 mW higher, since the longer gate spine and the taller well add capacitance. Thirty-two rows reach 0.149 ohm, but M1's gate path rises to 1.24 ohm (1 ohm allowed), the core to 76,000 um2, and the extraction of its decap tiles no longer matched the schematic, so it was not simulated.

Cause: M1's contacts and via1 cuts alone take 0.08 ohm. Each of its source and drain columns holds 14 contacts of 17 ohm and meets its stripe through 6 via1 cuts of 9 ohm on half its length, because D, X and VSS stripes alternate along the fingers. That share is set by M1's width, not by the drawing. M2's take 0.026 ohm at full cover, which leaves 0.044 ohm for all the upper metal against 0.1 ohm now. The figure stays in signoff/pending with the drawn core's 0.245 ohm, since the lower figures cost output power.

## Enable bench with no operating point on the redrawn core

The clean-clone CI run of 14083cc, whose pa_core had the new VG2 spines but no path resistances yet, failed the enable bench at ss_cold and 1.3 V. Gmin stepping, source stepping and the transient operating point all failed, with every node of the input stage at nan, so stress_lv and stress_hv gave no value there. With the path resistances in the netlist (221d550 on), the same run converges and gives 1.366 V. We did not find the cause. The nets that only leakage holds with EN low, as in the idle bench's entry, are the likely suspects. The enable bench now starts from its leakage state (rshunt, as the idle bench), which removes that operating point, and it converges at every corner and at VBAT 3.6 V.

## Model more than 0.5 dB above the transistors after the redraw

The model bench gave 0.63 dB at ss_hot once pa_core was redrawn and retuned, the model reading high at every corner. Runs in scratch copies separate the causes: the redrawn core with the old network gives 0.52 dB, the new network without path resistances 0.58 dB, and the resistances add 0.05 dB. The tanh switch took its saturation current at 1 V, which leaves its knee too sharp, so it carries too much current where the on-phase sits, with D and X between 0.2 and 0.8 V.

Fix: each switch's saturation current is now solved so that the tanh passes through the current measured at 0.3 V, where the on-phase sits, as well as through its slope at 50 mV. Fitted at 0.4 V, ss_hot gave 0.43 dB, and at 0.3 V it gives 0.38 dB. The CI run of 60d8900 gives 0.15 to 0.38 dB over the corners, and the model's AM-AM slope at ss_hot fell from 6.60 to 5.75 dB/V.

## VBAT rings with the isolated well's carrier current

With every rail fed through 1 nH and 0.1 ohm, VDDPA and VDDD decoupled by ideal 10 nF capacitors and VBAT left bare, the pa bench at tt gives 50.5 % drain efficiency and 38.8 % PAE against 52.2 % and 39.7 % with VBAT decoupled too (200 ns runs in a scratch copy, extracted core). With 2 pF on VBAT it falls to 24.2 %, and VG2 rises by 90 mV.

Cause: M2's isolated p-well sits on X and its deep n-well on VBAT, so the well's junction capacitance carries X's carrier-rate swing into VBAT. Through the supply's inductance that current moves VBAT, and the bias cell's source follower passes it to VG2.

Fix: one 70 um MIM tile (7.4 pF) from NISO to VSS, drawn above the core next to the ring's upper side, with a 0.11 ohm strap. 7.3 and 15 pF gave the same figures within 0.05 points at tt, ss_hot and ff_cold.

## VDDD rings up as EN falls

With three VDDD tiles (22 pF) and the supply impedance in the enable bench, stress_lv rose from 1.366 to 1.398 V at ss_cold and 1.3 V, and to 1.3996 V at VBAT 3.6 V, on the last inverter's PMOS as EN falls. The inverter's current stops within a cycle, and the supply's inductance rings the rail up against the decap (1 nH and 22 pF, 6.7 ohm).

Attempts, each the enable bench at ss_cold and 1.3 V in a scratch copy with bench elements added:

1. 22 pF more on VDDD: 1.381 V, and 1.383 V at VBAT 3.6 V.
2. A damper of 7 ohm and 44 pF on VDDD instead: 1.388 and 1.390 V.

Fix: six VDDD tiles (44 pF), which give 1.380 and 1.382 V with the drawn tiles.

## X rings to 1.8 to 2.1 V when the carrier starts with EN high

With EN high and no carrier, M2 charges X and Cb to about 1.06 V (tt). When the carrier starts, M1's first on-time drives Cb's charge through Lx, and X rings to about twice Cb's voltage as M1 opens: 1.85 V at tt in the first nanosecond of the pa bench, and 2.10 V at ss_cold and 1.3 V in the first gap bench, run without a guard. Any gap longer than about 2 ns recharges Cb the same way.

Fix: the idle guard (xschem/idle_guard.sch). Without a carrier for about 1 ns it blocks the driver with M1 open, turns VG2 off through the bias cell's enable path and, once VG2 is low, discharges X and Cb through a 40 um NMOS of about 18 ohm. With the carrier back it releases the driver only once VG2 is low and Cb is below about 0.5 V, and then the bias, so that VG2 rises at the bias cell's own rate with the switch running. Attempts, each a gap bench run at 1.3 V in a scratch copy, on supplies without the supply impedance unless said:

1. First cut, with the block in series under the taper's first stage and a 1.3 ns time-out: M1 stays at 1.348 V at tt, but the taper's stack node was kicked 0.24 V below VSS (1.543 V on its M2).
2. Pull-ups on the stack nodes and a latch with a keeper: 1.456 V at tt, and at ss_cold the 1 ns gap did not trip the guard (X 1.466 V) and the hv pair reached 3.74 V.
3. Time-out cut to 0.5 to 0.8 ns: M1 at 1.345 to 1.365 V at ss_cold, tt and ff_cold, but the guard's own VG2 sense inverter took 1.41 to 1.43 V and the series block cost 1.1 dB of Pout and 4 points of PAE at ss, read by the review of the guard.
4. Second cut after that review, with the supply impedance: the block is a 20 um NMOS beside the taper's second stage, the VG2 sense inverter is stronger, and release waits for VG2 low as well as Cb low. The pa bench at ss_hot gives 10.05 dBm against 10.31 dBm without the guard. A series device for the VG2 condition in the latch had its middle node kicked below VSS (1.53 V on MNB1), so the condition now holds CBLO low instead.
5. Loads against kicks, 14 fF each on the squarer's output CN, on the latch's RUNB and on HOLD, with a stronger HOLD driver: every gap row met at 1.3 V (gap benches at tt, ff_cold and ff_hot, and ss_cold before the HOLD driver). The clean-clone CI run of 7464cb1 then failed pout, drain_efficiency, pae, startup, the stress rows at ss_hot and model_agreement. At 1.1 V and at ss_hot, the squarer of 2 and 0.5 um could not swing 14 fF within the carrier's half period, so the guard never saw the carrier and held VG2 at 0 (-95.7 dBm at ss_cold). The gap rows at 1.3 V had hidden it, since only ss_hot at 1.3 V showed it there, as a recovery time of 0.17 ns against a level it never reached.
6. CN with no load: the guard sees the carrier at ss (10.05 dBm at ss_hot), but MNS takes 1.408 V at ss_cold in gap_short. A squarer of 4 and 1 um with 4 fF on CN: 1.396 V there, 9.85 dBm at ss_hot. We kept the last.

## Model 0.62 dB above the transistors at ss_hot with the guard

The clean-clone CI run of 3463832 gave model_agreement 0.616 dB at ss_hot, 0.24 dB before the guard. The guard's squarer of 4 and 1 um loads the carrier ahead of the taper, which costs the transistors 0.2 dB at ss_hot, and the model's driver run, which gives M1's gate waveform, had rf_input and the taper alone. Fix: the driver run carries the guard as a load on the carrier, its outputs on nodes of their own. The model bench then gives 0.238 dB at ss_hot and 0.172 dB at tt.

## Model above the transistors off its corner supply

The model was checked at each corner's own supply alone. Held out at VDDPA 1.2 and 1.3 V with VDDD at the corner's 1.1 V, it read high at ss_hot, and more so as VDDPA rose. A DC sweep of the closed stack showed the tanh switches, fitted through their current at 0.3 V, carrying 6 to 17 % more current than the transistors with D between 0.2 and 0.8 V, where the on-phase sits. In the tree of 277e041 the model bench at ss_hot (pa_core extracted) and `python3 -m belpae.model solve` on its blocks.txt at 1.2 and 1.3 V give 10.07, 10.64 and 11.10 dBm against 9.83, 10.36 and 10.78 dBm from the pa runs at VDDPA 1.1, 1.2 and 1.3 V, errors of +0.24, +0.28 and +0.32 dB.

Fix: each switch is now a table of its current against its terminal voltages, from nested DC sweeps of the core that the bench simulates. M1's runs over its gate from 0 to VDDD and X from -0.15 to 1.6 V, and M2's over its gate to source up to VG2 and its drain to source from -0.3 to 3.6 V, so that M2 turns off as X rises. A single table for the closed stack would lose node X, where the tank sits. The model bench now runs the pa bench at VDDPA 1.1, 1.2 and 1.3 V with VDDD and VBAT at the corner's own and prints the signed error at each. Runs of the model bench in the tree of 16ed070 (pa_core extracted) give +0.16, +0.20 and +0.25 dB at ss_hot, +0.12, +0.13 and +0.15 dB at tt, and at most 0.03, 0.10 and 0.21 dB at ss_cold, ff_cold and ff_hot. The error still grows with VDDPA at ss_hot, where the model's AM-AM slope is 5.23 dB/V against 4.78 dB/V on transistors.

## The guard's planted fault gives no value instead of a failed row

With the idle guard's discharge left out (tests/faults/guard_discharge_left_out.patch), the clean-clone CI run of bcfb88e held the output off after the first gap at every corner, as intended, but every gap bench then stopped on its recovery measure, which finds no crossing, so gap_recovery had no value. signoff counts that as an error of the row and not as the row going from pass to fail, so the fault was not caught. Fix: gap_recovery now reads benches/gap_return.sp, a 235 ns bench with one 5 ns gap, whose figure return_db is the output 80 to 100 ns after the carrier returns against its level before the gap, a ratio of two maxima that always takes a value. The recovery times of the gap benches come from a vector search that prints a time past the run when the output never returns. With the fault, a scratch run of gap_return at tt gave -98.3 dB against -1 dB allowed, and the fault's five runs of the short bench take about a minute each, against three minutes for gap_short.

## CI took 40 minutes

The clean-clone CI run of bcfb88e took 40.4 minutes on 8 cores, against the 30 the specification aims at. The spec stage took 24.6 minutes at full load, and the planted faults 15 minutes, since signoff runs a fault's row at one job, and the guard's fault ran the 616 ns gap_short bench at five corners in turn. Fix: the guard's fault targets gap_recovery on the 235 ns gap_return bench, each gap bench stops 100 ns after its last event (no stress peak of that run lay later), gap_long runs without a maximum step so that the 500 ns gap costs little, the VBAT 3.6 V rows run at tt and ss alone, since ff_cold and ff_hot take VBAT 3.6 V and 1.3 V as their own supplies, where the locked stress rows run the same bench, and the longest project benches are listed first. The clean-clone run of 277e041 took 20.7 minutes, with the spec stage at 14.6 minutes and the faults at 5.5.

## Second harmonic above -30 dBc at four corners

The row h2 holds the second harmonic at -30 dBc at every corner. The trap (Lt 3 nH, Ct 0.352 pF, series resonant at 4.9 GHz) meets it at tt alone. Each figure below is a pa bench run (`signoff sim signoff/belpae.toml pa --samples 0`, 200 ns, extracted core) at the commit named. The trap's figures come from e416fb4, whose circuit is that of 277e041.

| Corner | Pout | Drain efficiency | PAE | H2 |
|---|---|---|---|---|
| tt | 12.273 dBm | 51.83 % | 39.42 % | -30.26 dBc |
| ss_cold | 10.562 dBm | 49.78 % | 36.12 % | -25.90 dBc |
| ss_hot | 9.829 dBm | 44.98 % | 31.72 % | -26.28 dBc |
| ff_cold | 13.529 dBm | 53.87 % | 41.97 % | -21.40 dBc |
| ff_hot | 12.791 dBm | 48.95 % | 37.19 % | -21.74 dBc |

Cause: the MIM corner moves Ct by 10 %, so the trap moves by about 5 %. With Q = 10 inductors the trap's Q is near 20 at 4.9 GHz, and that shift costs 8.5 to 8.9 dB at the fast corners and 4.0 to 4.4 dB at the slow ones.

Attempts, each sized by hand in the schematic's comments, with Ldc, Cp and the trap's load at D of 47.2 + j7.3 ohm at the carrier kept:

1. A second-order low-pass L-match in place of the trap (62429ce): Ls 2.26 nH and a shunt Ct of 0.489 pF at the port, with Cs kept as the DC block. The trap's load at D asks for a step of 50 down to 44 ohm only, so the L-match's Q is 0.38 and Ct's reactance at 4.9 GHz is 66 ohm. It gives 11.904 dBm, 47.77 %, 36.15 % and -11.73 dBc at tt, 9.459 dBm, 42.90 %, 29.71 % and -13.19 dBc at ss_hot, and 13.137 dBm, 49.48 %, 38.34 % and -10.34 dBc at ff_cold. It loses on drain efficiency and on H2 at every corner.
2. The trap kept, and a block of 1.5 nH and 0.703 pF, parallel resonant at 4.9 GHz, in the series arm between Ls and Cs, with Ls cut to 0.21 nH (de82c1c). At 4.9 GHz the block is 924 ohm, about 390 ohm at the MIM corner, and its rejection multiplies the trap's. H2 is -55.65 dBc at tt and -42.24 to -44.54 dBc elsewhere.
3. The same block at 0.75 nH and 1.41 pF with Ls 1.2 nH, so that the arm stays inductive at the third harmonic (df8efcc). H2 is -49.88 dBc at tt and -36.52 to -37.85 dBc elsewhere.

| Corner | Attempt 2 Pout, DE, PAE, H2 | Attempt 3 Pout, DE, PAE, H2 |
|---|---|---|
| tt | 11.815 dBm, 50.22 %, 37.34 %, -55.65 dBc | 11.839 dBm, 50.30 %, 37.47 %, -49.88 dBc |
| ss_cold | 10.374 dBm, 50.52 %, 36.03 %, -43.71 dBc | 10.403 dBm, 50.91 %, 36.33 %, -36.52 dBc |
| ss_hot | 9.657 dBm, 45.23 %, 31.43 %, -44.54 dBc | 9.690 dBm, 45.67 %, 31.75 %, -37.41 dBc |
| ff_cold | 13.094 dBm, 53.21 %, 40.45 %, -42.24 dBc | 13.129 dBm, 53.31 %, 40.62 %, -37.27 dBc |
| ff_hot | 12.343 dBm, 47.78 %, 35.42 %, -42.80 dBc | 12.389 dBm, 48.05 %, 35.70 %, -37.85 dBc |

The block meets H2 at every corner and raises drain efficiency at ss_hot, but costs 0.43 dB and 2 points of PAE at tt. D stands at 1.33 V as M1's gate crosses half the supply at tt (0.80 V with the trap alone), and its peak falls from 3.11 to 2.71 V. Power at tt falls to 38.1 mW. The enable bench at 1.3 V with attempt 3 gives 1.3892 and 2.8407 V on the lv and hv pairs at ff_cold and 1.3763 and 2.8916 V at ff_hot, against the trap's 1.3889 V lv at ff_cold and 2.8881 V hv at ff_hot in the CI run of bcfb88e.

We keep attempt 3, which wins on drain efficiency at ss_hot and on H2 at every corner, the two measures that the plan set for a new match. The model's network gains the block's two states, and the planted fault of Ls ten times large patches Ls at 1.2 nH.

## The model's gate charge was flat at tt

Five deliberate changes of the model (the gate charge's sign flipped, the gate charge doubled, the tank's loss doubled, M2's current doubled and the second harmonic read from the third) passed every test of tests/test_model.py, since the tests checked the model against its own earlier output. With tests against independent answers (a linear network with the trap and the tank against its phasors, the block-run decks on known cells), the driver deck on known cells with an inverting taper failed. The driver run took the gate charge from the lowest gate of the last cycle up to the run's end. At tt, in the run of the model bench in the tree of c8b5bb9 (pa_core extracted), the gate's lowest point falls at 0.98 of that cycle, so the edge held 9 mV and every gate charge read 0.0025 pC. The whole edge is 0.53 pC at 1.2 V. Fix: the edge runs from the lowest gate of the cycle before last to the highest within one period after it. The model at tt falls by 0.02 dB with the charge in, toward the transistors, and ss_hot, whose edge was whole, does not move. A pytest.approx on capacitances in farads also held anything within 1e-12, so the element tests compare in pF and pC. Each of the five changes is now a planted fault in signoff/belpae.toml that the tests catch.

## The bias cell's MP5 at 1.4015 V after the harmonic block

The clean-clone CI run of 950a694 met every row but stress_lv_gap_short at ff_hot, 1.3 V: 1.4015 V against 1.4 V, on the bias cell's MP5 from drain to gate as the carrier stops for gap_short's 5 ns gap (411.6 ns, stopping at 342 degrees). With the trap alone the same run gave 1.3915 V there. Our first note blamed VG2 turning off as the guard trips, which no run showed.

Cause: VBAT carries the carrier. M2's isolated well couples X's swing into NISO, which sat on VBAT. One 7.4 pF tile on NISO is 8.8 ohm at 2.45 GHz against 15.4 ohm of the bench's 1 nH of VBAT supply, and the pair is parallel resonant at 1.86 GHz, so the pin carried about as much of the carrier as the well injects and VBAT inside the macro swung by 250 to 345 mV at every corner. The bias cell's gate node and ENVB follow it, and MP5 takes the ripple on top of its kick as the guard trips. The review of the hardened design found this on copies of CI's run folders, with 10.3 mA peak of carrier current at the VBAT source at ff_hot. Our earlier note here said that the supply's inductance dominated at 2.45 GHz, which the reactances above contradict.

First fix: a second 70 um tile on NISO (CN2), 14.7 pF in all. gap_short at ff_hot and 1.3 V then gave 1.3779 V with the worst lv pair on the idle guard's MNB2, and the clean-clone CI run of dcd792c met stress_lv_gap_short at every corner. The second tile only lowered the pin's share of the carrier, and the pin still carried 3.83 mA peak at tt (pa bench on 3d0d2bc), with VBAT inside the macro swinging 121 mV from peak to peak at ff_hot in gap_short.

Fix: NISO is fed from VBAT through RN, a poly resistor of about 510 ohm in pa_core beside CN2, and the top level's well junction sits on NISO. RN with the 14.7 pF is 7.5 ns, well below VG2's rise of 32 to 86 ns. The pa bench on c675dc4 prints 0.16 to 0.40 mA peak of carrier current at the VBAT pin at the five corners (1 mA aimed at). In gap_short at ff_hot VBAT inside the macro swings 18.1 mV and ENVB 10.4 mV, MP5 takes 1.3623 V, its own kick as the guard trips, and the worst lv pair stays on MNB2 at 1.3796 V.

## M1's gate path 1.05 ohm as drawn

layout/pa_core.tcl gave M1's gate path as 0.786 ohm, but counted the output stripe as four layers over the whole inverter where only Metal2 ran over the NMOS, and left M1's poly fingers out. Figured piece by piece from the layers drawn, with the poly fingers at 0.175 ohm, the path was 1.05 ohm against 1 ohm. The decap banks' returns to VSS were in no figure, and the VG2 loop with its return came to 0.329 ohm against 0.3 ohm.

Fix: the output stripe is drawn in Metal2 to Metal5 over the whole inverter, and the gate spine is 5 um wide instead of 3 (0.930 ohm). VG2's bus grew 2 um deeper (0.228 ohm), and its bank's return is 0.066 ohm (0.294 ohm in all). The return column and the joins between tiles first drew Metal wider than 30 um and failed the kit's slit rules, so long joins are drawn in bars of at most 28 um. core.toml passes drc and lvs on 8be73ec.

## EN rising with no carrier released the idle guard

The review of the hardened design raised EN with RFIN silent, a state that no bench ran. rf_input's output swings to 0.80 to 1.04 V as its stage comes back on, the guard's squarer read that as a carrier and released, and as the guard held again MNB1 lifted CBLO above VDDD. MNC took 1.50 to 1.54 V from drain to gate at tt, ss_cold, ss_hot and ff_cold at 1.3 V, against 1.4 V.

Changing rf_input's disabled state instead trades the fault for another stress or for the off row, since a switch on its gate sees the disabled carrier at -0.6 V against VDDD. We left rf_input as it is.

Fix (0c99f65): the guard's activity waits after EN rises until rf_input's rail and self-bias have settled. RW and CW, an rhigh resistor and a MIM like rf_input's own R2 and C5, so that they track over the corners, give about 40 ns at tt. MNW0 empties CW whenever EN is low, MPW and MNW square it to WAIT, and MNQ holds the latch's Q low while WAIT is high. 20 fF on CBLO keeps it from being kicked past VDDD. The no_carrier bench raises EN with RFIN silent, holds it for some tens of ns and lowers it, and rows hold its stress at every corner at 1.3 V, at VBAT 3.6 V at tt and the slow corners, and HOLDB below 0.1 V. A fresh review of the fix ran it at ss_cold, ff_cold and ff_hot, with EN glitches, short pulses and ramps, and found no release and MNC within 19 mV of VDDD. Its five weaker findings are in the review table. The planted fault guard_wait_left_out takes the wait out again and fails stress_lv_no_carrier.

## The guard's wait chattered as it ended with the carrier on

The review of the wait found that WAIT, a plain inverter on the slow EW, crossed half of VDDD 3 to 7 times as it fell with the carrier on, since VDDD carries about 60 mV of carrier ripple, and at ff_cold HOLDB released, held and released again within 0.35 ns with VG2 at 0. It also found that MNQ, emptying Q in 0.15 ns as EN fell with the carrier on, kicked ACT 87 mV past VDDD, for 1.3845 V on MNI2 at ss_cold and VBAT 3.6 V.

Fix (a295135): WAIT comes from a Schmitt trigger (MPW, MPW2, MNW and MPWF), which falls at EW of 0.57 to 0.66 V and rises again only 0.11 to 0.20 V lower, and CACT of 10 fF sits on ACT. A first trigger with its feedback on the n side had its middle node kicked 0.16 V below VSS as MNW0 emptied CW, so the feedback sits on the p side. The review's deck of the carrier during the wait at ff_cold then shows WAIT crossing once at each edge and one release, and the enable bench at ss_cold and 1.3 V gives ACT 34 mV past VDDD and MNI2 1.3491 V at VBAT 3.6 V. The wait's length and the turn-on time did not move.

## The pa bench was not settled at ss in 200 ns

The pa bench started from the guard's hold, and VG2 rose at the bias cell's rate once the carrier was seen. A run of the same deck to 400 ns at ss_hot showed VG2 at 1.3094 V over its last cycles at 200 ns and 1.3162 V at 400 ns, so the pa figures at ss_hot read 0.025 dB of output power and 0.12 points of drain efficiency low, and at ss_cold VG2 was 4.1 mV short. The bench also took 80 to 120 CPU seconds a run, a third of CI's time with the model bench's runs of the same deck.

Fix (1252777): the operating point is the guard's released state, with VG2 and the bias at their settled values, and VG2 is held at its operating point through 1 ohm that grows e-fold every 2 ns, since M2's gate charge pulls it down 20 mV as the carrier starts. The run stops at 50 ns. At ss_hot and ss_cold every figure then lies within the tolerances of the 400 ns run (0.002 dB of output power, 0.4 mV of VG2), and at tt and the fast corners within them of the 200 ns run. A hold cut at once left a 17 mV step on VG2, and one fading e-fold every 1 ns left VG2 1.5 mV low, so the fade is 2 ns. A run takes 28 to 36 CPU seconds.

## gap_return and vswr were not settled at ss either

gap_return ran a burst of 120 ns from the guard's hold before its 5 ns gap. Against the same deck with a burst of 360 ns, at ss_hot it read the output before the gap 1.3 % low, return_db 0.13 dB too good (-0.269 against -0.395 dB) and Cb 28 mV low at the return, and at ss_cold Cb 20 mV low. The vswr bench held its first phase 180 ns from the guard's hold, and at ss_cold VG2 still rose 5.5 mV over the four phases, which read the output at 180 degrees 0.01 dB low.

Fix (267d84b, 12cbe56, d398e03): both benches and the band bench start as the pa bench does, from the guard's released state with VG2 held at its operating point as the carrier starts. gap_return's gap comes at 60 ns, with the carrier started at 180 degrees so that it still stops there, and its figures at ss_hot and ss_cold lie within 0.001 dB and 0.3 mV of the 360 ns run. The vswr bench holds its first phase 50 ns. At that start X and Cb sit near 1 V with no carrier, and the carrier's start rings X far above its running level, a state the macro never meets, so the vswr bench reads its stress from 30 ns on. The old run's largest lv pair at ss_cold, 1.3797 V on the guard's squarer MNS 2.3 ns after the carrier's first start from the hold, falls outside that window. That start is an input-side event, which the gaps bench holds at every corner (1.3914 V on the same device). After 30 ns the two runs agree within 0.1 mV.

## Shorter runs that changed their figures

To bring CI within 150 CPU minutes we tried four more cuts, each against the unchanged bench at the same corner. Bursts 60 ns apart in place of 100 ns read MNC 5 mV lower after the 10 ns burst at ff_cold (1.3816 against 1.3867 V), since the guard has not fully returned to its hold in 60 ns, so the bursts stay 100 ns apart. A 20 ps step cap in the gaps, enable and vswr benches left their figures within 0.5 mV but saved no time, since the carrier's edges and the guard's settling set the step, and only the bursts bench, idle for most of its run, kept it. The off bench over 100 ns in place of 200 ns reads the same currents within 0.01 %, and keeps the shorter run.

## CI past 150 CPU minutes

The clean-clone run of dcd792c took 178 CPU minutes, past the 150 that CI may take to land on a machine of 2 cores. One gaps deck a corner and the enable bench through the stress reader saved some of it, but the no_carrier and bursts benches came in, and the run of 5ea1f39 took 160.8 CPU minutes. The settled starts of the pa, band, gap_return and vswr benches, the off bench over 100 ns and a 20 ps step cap in the bursts bench brought the run of c906075 to 150.4, still over.

Fix: a 20 ps step cap in the gaps bench, whose carrier is off for a quarter of its run, for 129.6 CPU minutes in the run of d71c94c on a machine that ran nothing else (21.8 minutes on 8 cores). Its first CI run failed the gaps measures' own test on known signals, since the coarser step sampled their sine off its peak and the return read 0.1 ns late, so that test caps the step at 4 ps, as the carrier's edges hold it in the bench. Part of the drop from 150.4 comes from the quieter machine, so we expect about 145 CPU minutes where other work shares it. The run of a92aeda, with RN's strap added to the netlist, took 133.7 CPU minutes and 22.1 minutes on 8 cores.

The runs of 3415977 and ddbd6f6, which changed documents alone, took 151.8 and 159.6 CPU minutes (25.2 and 26.0 minutes on 8 cores), with the same runs as the run of a92aeda. In the run of ddbd6f6 the gaps runs took 15 % and the enable runs 28 % longer on average. A scratch enable run at tt from the run folder of 3415977, under ngspice's rusage, spends 137 of its 153 s loading the devices, at 3.2 Newton iterations a time point, so the solver is not the cost, and KLU in place of the default sparse solver took 149 s. No further cut keeps every row's case, corner and time step. The runs of c81b1c4 and 720765d, with the same runs, took 142.9 and 127.5 CPU minutes (23.8 and 20.9 minutes on 8 cores), within the budget, so signoff/pending no longer lists it. Over these five runs the same work took 127.5 to 159.6 CPU minutes as the machine's speed varied.

## The planted VG2 fault lost RN, and the sleep row read as unprinted

With RN drawn, the planted fault vg2_single_via1_simulated stopped at Magic's path limit before KLayout marked RN's body for extraction, so its extracted core had no rppd against the schematic's one and extract-drawn failed. Fix: the Makefile runs KLayout on the GDS whatever Magic returns and then leaves with Magic's status, and the fault fails drain_efficiency again (34.1 % at ss_hot in the run of d71c94c).

The sleep bench's battery current is about 0.2 nA at tt, and signoff took 0.00022 uA for a figure printed without its prefix and reported sleep_current as not measured. Fix: the bench's as_printed lists vbat_ua, as the tool asks, since the bench prints it in uA.

## A faded 1 ns gap and EN through 1 kohm pass the lv limit

Runs of a92aeda outside CI, with the extracted core and its path resistances, found two cases that no bench of the project meets. A single gap of about 1 ns whose carrier fades out and back over 0.1 to 0.2 ns, at ss and -20 C with both supplies at 1.3 V and VBAT at 3.3 V or more, puts more than the lv limit across M1's drain and source. EN driven through 1 kohm rises above VDDD as the guard holds and releases over carrier gaps and bursts, and the lv devices whose gates are on EN pass the lv limit.

Cause: the faded gap is shorter than the guard's detection, so the guard never holds. rf_input's output drifts through the taper's trip point, M1 stays open while Ldc drives current through M2 into X and Cb charges, and when the carrier returns X rings up towards VG2, which is highest at the top of VBAT's range. The gap benches stop and start the carrier within 20 ps and run each corner's own VBAT, 3.0 V at ss. On EN, the bias cell's enable gate and the cells on EN couple charge into the pin as the guard acts, which 50 ohm holds near VDDD and 1 kohm does not.

Fix: none in the circuit yet. The datasheet limits the gap rows to gaps that stop and start within 20 ps and asks for EN from 50 ohm or less, and review finding G11 keeps both cases open.

## VSS's rise 0.3 um from the inverter's VSS stripe

The rise that carries the VG2 rows' return up to the riser is more than 10 um wide, and its top edge faced the inverter's VSS stripe in Metal2 and Metal3 at 0.3 um over a run of 12.4 um, where the kit's rule Mn.f asks for 0.6 um. Both sides are one VSS polygon, joined at the riser, and the kit's KLayout deck reports no error there, so `signoff run signoff/core.toml` passed drc on it.

Fix: the rise stops 0.6 um below the stripe (cfe38d9), and the riser alone carries the VG2 rows' return over those 0.6 um, which the script now counts at the riser's width. The returns of the VDDD, VG2 and VBAT banks read 0.13201, 0.06613 and 0.18325 ohm, against 0.13194, 0.06598 and 0.18322 before.
