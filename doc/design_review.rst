Design review
=============

The plan of belpae was reviewed before any design work, and the first cut was reviewed again after it ran at every corner. A second review of the plan worked two cases by hand. The landed design was then probed on copies of CI's run folders, and that revision of the plan was read once more by hand. The hardened design was probed the same way, and its revision read by hand. The table keeps every finding with its failing case, its severity, the fix and the test or run that covers it. Status is as of the last CI run named in the README.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 20 mW design point delivers 9.45 dBm at 1.2 V with Q = 10 inductors and Ron = 7.1 ohm, and 7.8 to 8.0 dBm at 1.1 V.
     - blocks pout_typ
     - The design power is set from the calculator's lossy sweep. The chosen point is 35 mW at z = 1.3, recorded in belpae/design.py with its reason.
     - ``python3 -m belpae.design --sweep``; pa bench at every corner (pout, pout_typ).
   * - R2
     - With a finite feed the switch current is peaky, so conduction loss is about 2.5 Ron/R of the supply power, not 8 percent.
     - blocks pout_typ at the plan's Ron rule
     - M1 plus M2 stay below 3 ohm at tt and 4.5 ohm at ss_cold.
     - ``make core`` prints Ron (3.05 ohm at ss_cold); pa bench at ss_cold and ss_hot.
   * - R3
     - Node X is missing from the capacitance budget and the model.
     - erodes drain efficiency by 4 to 8 points
     - The budget books X. The block run measures it, and the revision adds a tank at X (R10).
     - ``make core`` prints cx_pf (4.11 pF at ss_cold); pa bench prints x_peak_v. The model bench measures X's capacitance and its coupling to D at every corner and carries X with the tank (model_agreement 0.13 to 0.44 dB, CI run of 78dff1a).
   * - R4
     - With M1 held on after disable, Ldc is shorted across VDDPA while VG2 decays.
     - breaks the disable sequence
     - drv_taper has three inverters, so the clamp of rf_input holds M1 off. An hv NMOS on ENB pulls VG2 to VSS.
     - Enable bench prints feed_peak_after_disable_ma and vg2_fall_ns at every corner. ``make phases`` sweeps eight carrier phases at both edges, outside CI (doc/crossings.md).
   * - R5
     - VG2 from a plain divider follows VBAT, so X and M1 exceed 1.4 V at the fast corners.
     - blocks stress_lv at ff
     - The divider's lower leg is a diode-connected sg13_hv_nmos replica of M2, buffered by a follower.
     - Enable bench at every corner at 1.3 V prints x_peak_v and drain_to_x_peak_v; stress_lv.
   * - R6
     - rf_input's PMOS sees 1.9 V gate to body while disabled with the carrier on.
     - blocks stress_lv
     - The inverter PMOS of rf_input sits on the switched rail.
     - Enable and off benches keep the carrier on through both EN-low windows and both edges; the stress reader lists the worst pair of each cell.
   * - R7
     - The level translator's hv NMOS sees VBAT drain to body when disabled.
     - zero margin on stress_hv at ff
     - That NMOS sits in an isolated p-well with its body on its source.
     - Enable bench at ff_hot with VBAT = 3.6 V; stress_hv.
   * - R8
     - The merged L-match leaves the second harmonic near -14 dBc.
     - misses h2_typ
     - A series Lt and Ct trap at RFOUT, whose susceptance is part of the match.
     - pa bench prints h2_dbc (h2_typ).
   * - P1
     - A grounded-body cascode sees the full drain peak drain to body, up to 4.6 V at 1.3 V.
     - blocks stress_hv
     - M2 in an isolated p-well with its body on X.
     - Enable bench at ff_cold and ff_hot; stress_hv.
   * - P2
     - A divider cut at its bottom leaves VG2 at VBAT when disabled, so X rises to about 3 V.
     - overstresses M1 on enable
     - The divider is cut at the top by a protected hv PMOS switch.
     - Enable bench at ff_cold with VBAT = 3.6 V; stress_lv.
   * - P3
     - Any single hv device across VBAT sees 3.6 V at the fast corners.
     - zero margin on stress_hv
     - The switch has a second hv PMOS with its gate at VDDD in series.
     - As for R7.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - M1 closes while D is at 1.77 V at tt, so the switch path burns 11.0 of 31.2 mW.
     - misses drain_efficiency at ss_hot (38.3 %)
     - The tank at X (R10), Cp cut to 0.05 pF, Ls and Ldc kept after sweeps at tt (doc/failures.md).
     - The pa bench prints d_turn_on_v and switch_mw at every corner. drain_efficiency is met at every corner with pa_core extracted.
   * - R10
     - X holds 4.1 pF that joins the drain through M2.
     - the main loss of R9
     - x_tank, Lx as ind_q10 in series with the cap_cmim Cb from X to VSS.
     - ``make core`` prints cx_pf. The pa bench prints x_peak_v and x_min_v at every corner, and stress_lv covers M1 at 1.3 V.
   * - R11
     - VDDD carries 7.8 mA at tt, much of it the taper's crowbar current.
     - blocks pae_typ
     - A lean taper with stage ratios near 3 to 4 and a last inverter of 100 and 90 um.
     - The pa bench prints vddd_mw at every corner. VDDD stays above its 5 mA booking, and pae_typ stays in signoff/pending (doc/failures.md).
   * - R12
     - Raw waveform files were committed as test inputs.
     - breaks the rule that no waveform is committed
     - The tests make their raw files from the decks in tests/cases with ngspice at test time.
     - The unit tests; no .raw file is under git.
   * - R13
     - EN high with no carrier leaves M1 open at tt, but no corner or mismatch run of that state existed.
     - a closed M1 would draw about 130 mA
     - The idle bench holds VDDPA's current at every corner and over mismatch.
     - Rows idle_current and idle_current_mismatch of signoff/belpae.toml.
   * - R14
     - The rows taken from the extracted core could pass on the schematic core.
     - hides a strap resistance that costs about 8 points of drain efficiency per 2 ohm
     - pa_core is drawn by layout/pa_core.tcl, and belpae.toml gives it its layout and its extracted netlist, so every bench simulates the drawn core. The script prints switch_path_ohm and fails at 0.15 ohm.
     - ``make layout`` prints switch_path_ohm. signoff/core.toml checks drc, lvs and pex and the block run's Ron on the drawn core, and its fault m2_well_untied fails lvs.
   * - R15
     - rf_input releases its clamp before its rail is up. The first taper PMOS reaches 1.4208 V at five of eleven carrier phases at ss_cold.
     - threatens stress_lv at ss_cold
     - The clamp M5 takes its gate from HEADER, so the rail is up before it lets go.
     - The enable bench at every stress corner. ``make phases`` sweeps eight carrier phases at both edges at ss_cold and ff_cold at 1.3 V, recorded in doc/crossings.md.
   * - R16
     - Lx against C_X alone leaves up to 23 percent of C_X uncancelled.
     - about 1.6 points of drain efficiency
     - Lx and Cb are sized as one pair, Lx = (1/C + 1/Cb) / w^2. On the drawn core, Lx = 1.7 nH and Cb = 25 pF cancel 2.8 of X's 4.1 pF, since full cancellation left X resonant with D's drawn coupling (doc/failures.md).
     - Unit tests of the pair rule in tests/test_design.py. ``make core`` prints cx_pf, and the pa bench prints d_turn_on_v at every corner.
   * - R17
     - The last inverter and M1's gate take 6.3 mW, more than the driver's booking.
     - pae_typ
     - VDDD is booked at 5 mA, and the typical aim of drain efficiency is 53 percent.
     - The pa bench prints vddd_mw and pae_pct. The drain efficiency aim is reached at tt on the drawn core, VDDD is not (doc/failures.md).
   * - R18
     - With the tank, X can go below VSS while M1's gate is high.
     - threatens stress_lv at ff
     - The enable bench raises EN again 80 ns after it falls, while Cb still holds charge, at the carrier phase that stresses most.
     - stress_lv and stress_hv at every corner at 1.3 V on the enable bench. It prints x_floor_v and gate_to_x_peak_v, and the stress log names the worst device and pair.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - EN high, VG2 settled and RFIN silent. The DC-coupled taper amplifies the trip-point offset of rf_input's rest point, and M1 could rest closed and draw up to 130 mA from VDDPA.
     - a supply short for as long as the carrier is absent
     - The first taper inverter's trip point sits above rf_input's rest point, so M1 rests open. The idle bench and its rows hold it.
     - idle_current at every corner and idle_current_mismatch over 10 samples at tt.
   * - S2
     - The rows that the specification takes from the extracted core pass on the schematic core, and 2 ohm of straps would cost 8.4 points of drain efficiency unseen.
     - a binding row passes that the drawn core would miss
     - Every bench simulates pa_core's extracted netlist, and the layout script prints the switch path's metal resistance and fails at 0.15 ohm.
     - As for R14.

Review of the landed design
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - The H2 trap's Q = 10 resonance moves with the MIM corner, so H2 is -24.5 dBc at ff_cold against -32.6 dBc at tt.
     - stretch row at tt only
     - A block of 0.75 nH and 1.41 pF, parallel resonant at 4.9 GHz, in the series arm beside the trap, with Ls cut to 1.2 nH. Its rejection multiplies the trap's, so the pair stays below -30 dBc when the MIM corner detunes both. It costs 0.43 dB of Pout and 2 points of PAE at tt.
     - Row h2 at every corner. pa bench runs at df8efcc, extracted core: -36.5 to -49.9 dBc (-21.4 to -30.3 dBc with the trap alone).
   * - R20
     - D stands at 0.67 V as M1's gate crosses half the supply at tt, and Cp's note claims zero-voltage switching.
     - efficiency, and a stale note
     - Ls, Ldc and the last inverter retuned with every corner in the loop and the path resistances in. Cp's note now says it is a trim. The retune kept output power and PAE over zero-voltage switching, so D is at 0.92 V at tt.
     - The pa bench prints d_turn_on_v and d_threshold_v (D as M1's gate crosses its own threshold, from a replica at the corner) at every corner.
   * - R21
     - The script's switch-path resistance is computed but no bench simulates it.
     - model_agreement and every RF row at ss_hot
     - layout/pa_core.tcl writes every path's resistance, and ``make extract`` puts them as lumped resistors where the current flows into the merged netlist that every bench, block run and core.toml simulate.
     - Unit tests of belpae.paths in tests/test_merge.py. The run folders' cells.spice hold the eight resistors, and core.toml's pex reports them.
   * - R22
     - No supply decoupling, so 1 nH and 0.1 ohm on VDDD cost 0.85 dB at tt.
     - Pout and PAE
     - pa_core carries 44 pF of MIM on VDDD beside the last inverter and 7.4 pF on VBAT at the well, both drawn. out_match carries 59 pF on VDDPA at the top of Ldc. The pa, band, enable, idle and off benches feed every rail through 1 nH and 0.1 ohm. VBAT needed its own decap, because the isolated well's junction carries X's carrier current into VBAT. Six VDDD tiles, not three, because the rail rang up on the last inverter's PMOS as EN fell.
     - The pa bench at tt with the supply impedance reads 12.29 dBm against 12.24 dBm from ideal supplies. The stress rows run with the supply impedance at every corner.
   * - R23
     - Notes and benches disagree with the cells: MNR's note, the driver bench's load, C4's note, EN driven from an ideal source.
     - low
     - Cp's, MNR's and C4's notes are corrected, the driver block bench loads the taper with the drawn pa_core, and every bench drives EN through 50 ohm.
     - Reading the cells against the netlists, and a run of the driver block bench at tt.
   * - R24
     - The model reads up to 0.66 dB high off its corner supply at ss_hot, because its tanh switches carry too much current in the knee.
     - model for polar use
     - Each switch is a table of its current against its terminal voltages from nested DC sweeps of the simulated core, interpolated bilinearly. The model bench runs the pa bench at VDDPA 1.1, 1.2 and 1.3 V with VDDD and VBAT at the corner's own, prints the signed error at each, and the project's row model_supply_range holds the largest to 0.5 dB.
     - Model bench runs in the tree of 16ed070, extracted core: the largest error over 1.1 to 1.3 V is 0.249 dB at ss_hot, 0.150 dB at tt, 0.030 dB at ss_cold, 0.103 dB at ff_cold and 0.211 dB at ff_hot. On 277e041 the tanh model gave 0.32 dB at ss_hot and 1.3 V.
   * - R25
     - Five of fourteen deliberate code changes to the model pass every test.
     - medium
     - A linear network with the trap and the tank, its switches tables of fixed resistors and M1's gate charge its only source, is checked against its phasors at three harmonics. Every block-run deck runs on known cells of plain elements and behavioural sources, the network's elements are checked against the block file, and the signed errors are checked in both orders. The five changes are planted faults that the tests catch. The known cells with an inverting taper found the gate charge flat at tt, which is fixed (doc/failures.md).
     - tests/test_model.py, and the five model faults of signoff/belpae.toml, each applied to a copy, fail it.
   * - R26
     - ``solve`` assumes 1.2 V because the block file does not record its supply.
     - low
     - The block file records supply_v, and ``solve`` takes it unless ``--vddpa`` gives another drain supply.
     - tests/test_model.py, and ``solve`` on the ss_hot block file of 16ed070 returns the 1.1 V point.
   * - R27
     - M2's gates reach their decap through one via1 cut, about 13.7 ohm, which fails Pout, drain efficiency and PAE at ss_hot on the drawn core.
     - high
     - VG2 spines at both ends of 0.64 um gate lines, joined below M2 by a bus with via arrays on every layer and linked to the nearest decap across its width. The script figures 0.234 ohm and fails above 0.3 ohm.
     - ``make layout`` prints vg2_path_ohm. The fault vg2_single_via1 fails the build on the script's limit, and vg2_single_via1_simulated fails drain_efficiency on the simulated resistance alone.
   * - R28
     - The switch-path figure leaves out contacts and Activ.
     - the path is above the script's own limit
     - Contacts and Activ are counted. The path is 0.245 ohm against 0.15 ohm, and three attempts did not meet it without losing output power.
     - ``make layout`` prints switch_path_ohm and fails above 0.15 ohm unless signoff/pending lists it, as it does now with the attempts in doc/failures.md.
   * - R29
     - M1's gate is fed through six via1 cuts, thin for 8.7 mA rms.
     - low
     - A stacked spine (Metal1 to Metal3) with via arrays, and an output stripe in Metal2 to Metal5.
     - ``make layout`` prints gate_path_ohm (0.786 ohm, 1 ohm allowed) and each path's current per cut at ff_hot against the kit's rating.
   * - R30
     - Cb is one 129 um MIM, above the kit's 5,625 um2 (MIM.g).
     - blocks drawing x_tank
     - Four repeated 64.5 um tiles.
     - The model bench reads the four tiles as one Cb (25.0 pF at tt).
   * - R31
     - The carrier starting while EN is high rings X to 1.77 to 1.94 V on M1.
     - high
     - The idle guard blocks the driver, turns VG2 off and discharges X and Cb whenever the carrier is absent for about 1 ns, whatever EN does, and releases only once VG2 is low and Cb below about 0.5 V.
     - The gap_short, gap_long and gap_enable benches at every corner at 1.3 V, rows stress_lv_gap_short, stress_hv_gap_short, stress_lv_gap_long, stress_hv_gap_long, stress_lv_gap_enable and stress_hv_gap_enable. The first burst of each bench is the first carrier after power-up. The gap_return bench at every corner's own supply, row gap_recovery, with the guard's planted fault (discharge left out) caught by it.
   * - R32
     - MPS reaches 3.70 V on the first enable after power-up at VBAT 3.6 V.
     - high
     - MPK, a weak hv PMOS from P to VDDD gated by VS, holds P at VDDD whenever MPS is off.
     - The enable bench starts every node from its leakage state (rshunt), and the rows stress_lv_vbat_max and stress_hv_vbat_max hold it at VBAT 3.6 V and 1.3 V at every corner. MPS carries at most 2.45 V at ss_cold, 3.70 V before.
   * - R33
     - VDDD up with VBAT at 0 forward-biases an isolated well.
     - medium
     - The datasheet requires VBAT whenever VDDD is up. A longer MPT only limits the current (6.0 uA at 4 um) and leaves the well forward-biased, so the path stays.
     - The sleep bench with sleep_vddd at the supply and VBAT at 0, run by hand at four corners: 50 to 78 uA from VDDD into VBAT. Not in CI.
   * - R34
     - With VDDD off, MNH sits at the hv limit.
     - low
     - The datasheet states the sleep state. A cascode for MNH would need a bias from VBAT that costs microamps against the 2 uA budget.
     - The sleep bench at every corner, rows sleep_current, stress_lv_sleep and stress_hv_sleep: MNH's drain to gate is 3.600 V at VBAT 3.6 V, exactly the limit, and VBAT draws at most 2.2 nA.
   * - R35
     - VSWR 3:1 narrows the stress margins to 11.5 mV on lv.
     - medium
     - The vswr bench steps a load of VSWR 3:1 through 0, 90, 180 and 270 degrees in one run at each corner at 1.3 V, with rows stress_lv_vswr and stress_hv_vswr.
     - The vswr bench at every corner in the clean-clone CI run of 950a694, with the harmonic block: lv 1.3806 V at ss_cold and hv 2.8719 V at ff_cold (1.3986 and 3.4522 V with the trap alone, signoff sim at 790b0a3).
   * - R36
     - A guard that acts only on VG2 lets M1 switch on a charged Cb after a short gap.
     - high
     - The guard holds M1 open until VG2 is low and Cb is discharged, then releases the driver and then the bias.
     - As R31. Cb is below 1 uV when the carrier returns after the 50 and 500 ns gaps.
   * - R37
     - With a guard, the RF benches read a half-risen VG2.
     - high
     - The pa bench starts from the guard's hold and runs 200 ns, the band bench 100 ns. belpae.rf prints pout_change_db, the last window's Pout less the window's before it, and the pa bench prints VG2's drift over its last 50 ns.
     - pa and band benches at every corner they run; the gap benches show VG2 within 5 mV of its settled value 200 ns after a hold at ss, and the pa bench's VG2 drift is 9 mV over its last 50 ns at ss_hot in the CI run of bcfb88e.
   * - R38
     - P floats while a guard holds the bias off.
     - high
     - MPK follows VS, which falls whenever MPS is off, so it holds P at VDDD whether EN or the guard disables the bias.
     - stress_hv_vbat_max on the enable bench; the gap benches at VBAT 3.6 V (ff corners) at 1.3 V.
   * - R39
     - Two of the three trap options cost more than they give.
     - medium
     - A second-order low-pass match in place of the trap gave -10.3 to -13.2 dBc and 42.9 % drain efficiency at ss_hot, against 45.0 % with the trap, so it was not kept. The harmonic block of R19 wins on both measures (45.7 % at ss_hot).
     - pa bench runs at 62429ce and df8efcc, recorded in doc/failures.md.
   * - R40
     - A model table clamped at the on-phase range never turns M2 off.
     - medium
     - M2's table spans its gate to source from VG2 less 1.6 V to VG2 plus 0.15 V and its drain to source from -0.3 to 3.6 V, so it turns off as X rises. One table a device keeps node X.
     - The ss_hot run of 16ed070 and a test on the tt block file: at 0.28 V gate to source and 2.8 V drain to source M2 carries under 1 % of its closed current.

Review of the idle guard
------------------------

One reviewer, who had no part in it, read the first cut of the idle guard and its gap bench, with hand calculation and runs on a copy, before it was tuned. The second cut answers the findings as the table says. Its findings are numbered G1 to G10 apart from the reviews of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - An abrupt carrier stop at 270, 342 or 0 degrees stretches M1's last on-time to about 0.6 ns, since rf_input's output drifts slowly through the taper's trip point, and M2's D to X reaches 3.63 to 3.69 V at ss_cold on ideal supplies. The guard acts only after 1.5 ns.
     - high
     - open in the design. With the supply impedance and the VDDPA decap the gap benches give 3.30 to 3.31 V at ss_cold. A limit on M1's on-time in the driver was not tried.
     - The gap benches stop the carrier at 180, 342, 0 and 88 degrees. No sweep of the stop phase.
   * - G2
     - The block in series under the taper's first stage cost 1.1 dB of Pout and 4 points of PAE at ss.
     - high
     - The block is MNK, a 20 um NMOS from the taper's N2 to VSS, beside the carrier path.
     - pa bench at every corner.
   * - G3
     - The detector releases at a weaker carrier than the taper needs to switch M1 at tt and ss_cold (-6.8 against -4.6 dBm at ss_cold), so a carrier parked in that window lets VG2 up with M1 idle.
     - high for slow ramps
     - open: take the detector's input from the taper's own decision.
     - None. The gap benches start and stop the carrier within 20 ps.
   * - G4
     - A gap just shorter than the time-out does not trip the guard (0.9 ns at ss_cold), and X peaks at 1.28 to 1.36 V.
     - medium
     - open: a Schmitt trigger on ACT and a sweep of gaps from 0.4 to 1.5 ns.
     - gap_short's 1 ns gap only.
   * - G5
     - Cb low was the only release condition, and Cb runs at 0.44 to 0.48 V at ss_cold against a 0.475 V trip, so a carrier back just after the time-out was released with VG2 up.
     - medium
     - MNX holds CBLO low while VG2 is up, so every hold runs VG2 off, discharge and release.
     - Gap benches.
   * - G6
     - The guard's small devices take the lv limit: the VG2 sense inverter (1.41 to 1.43 V) and the taper's stack node (1.406 V).
     - medium
     - Stronger VG2 sense inverter, squarer and HOLD driver, no stack node in the taper, and 4 to 14 fF on CN, RUNB and HOLD against kicks.
     - stress_lv_gap_short and stress_lv_gap_long at every corner.
   * - G7
     - The pa bench's initial condition started the guard latched with X and Cb charged and VG2 up, a state the guard forbids, and its drift figure compared windows 4 ns apart.
     - medium
     - The pa bench starts from the guard's hold and prints vg2_drift_mv over its last 50 ns.
     - pa bench at every corner.
   * - G8
     - The idle bench ran without P's keeper, the off bench was not run with the guard, and the enable bench's case of EN rising on a charged Cb is now empty.
     - medium
     - The keeper is in. The off bench runs in CI. The enable case of EN rising soon after it falls stays open.
     - idle and off benches at every corner.
   * - G9
     - The gap bench stopped the carrier at four phases only, had no ramp-up, no gaps under 1 ns or of 1.5 to 4 ns, and ran at three corners.
     - medium
     - In part: four benches at every corner with stops at 180, 342, 0 and 88 degrees. Ramps and a sweep of gap lengths remain open.
     - gap_short, gap_long, gap_enable and gap_return.
   * - G10
     - A carrier returning and stopping again during the hold, EN falling or rising in a gap, and power-up were read and hold.
     - low
     - None needed.
     - gap_long's EN fall inside a gap; the first burst of each gap bench.
   * - G11
     - A 1 ns gap fading over 0.1 to 0.2 ns at ss_cold, 1.3 V and VBAT 3.3 to 3.6 V, or EN through 1 kohm, overstresses lv devices.
     - medium
     - open.
     - No bench runs either case.

Review of the hardened design
-----------------------------

Four reviewers, who had no part in it, probed the design of 316e34e on copies of CI's run folders: mode changes and the idle guard, the drawn core and its wiring, the model, and the RF path with its budgets. Held-out cases that the project does not run were part of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R41
     - EN rising with RFIN silent. rf_input's output swings to 0.80 to 1.04 V as its stage comes back on, the squarer reads it as a carrier and releases the guard, and as the guard holds again MNB1 lifts CBLO above VDDD: MNC takes 1.50 to 1.54 V drain to gate at tt, ss_cold, ss_hot and ff_cold at 1.3 V.
     - high
     - The idle guard waits about 40 ns at tt after EN rises (25 to 61 ns over the corners) before it reads the carrier, with RW and CW tracking rf_input's own RC, and 20 fF on CBLO (0c99f65). A fresh review read it before it was tuned.
     - no_carrier at every corner in CI, rows stress_lv_no_carrier, stress_hv_no_carrier, their VBAT 3.6 V rows and guard_hold_no_carrier. The planted fault guard_wait_left_out fails stress_lv_no_carrier.
   * - R42
     - M2's isolated well carries X's swing into VBAT. With one 7.4 pF tile the pins carried 7.9 to 10.3 mA peak of carrier, VBAT inside the macro swung 250 to 345 mV, and the bias cell's MP5 took 1.4015 V at ff_hot in gap_short.
     - high
     - A second 70 um tile on NISO (14.7 pF), then NISO fed from VBAT through RN, about 510 ohm in pa_core beside the tile, with the top level's well junction on NISO (c675dc4).
     - The pa bench prints vbat_carrier_ma at every corner, and the row vbat_carrier holds it to 1 mA: 0.16 to 0.40 mA on c675dc4. gap_short at ff_hot gives 1.3796 V (MNB2), MP5 1.3623 V.
   * - R43
     - M1's gate path is 1.04 ohm as drawn, not the script's 0.786 ohm: the output stripe is Metal2 alone over the last inverter's NMOS, and M1's poly fingers are counted nowhere.
     - records wrong
     - Each line is figured piece by piece from the layers drawn over it, and the poly fingers count. The output stripe is drawn in Metal2 to Metal5 over the whole inverter and the spine is 5 um wide, for 0.930 ohm.
     - ``make layout`` prints gate_path_ohm and fails above 1 ohm. tests/test_paths_arithmetic.py holds a line whose Metal4 stops short of its end.
   * - R44
     - The decaps' VSS return is in no path figure and not in the netlist, and puts the VG2 loop at 0.35 to 0.43 ohm against 0.3 ohm.
     - records wrong
     - Each bank's spread and return to VSS's bus come from a nodal solve of its plates' joins, and the merged netlist carries them under each bank. VG2's bus grew 2 um deeper, for 0.294 ohm with its return.
     - ``make layout`` prints vg2_loop_ohm and fails above 0.3 ohm. The pa bench at tt on 8be73ec gives 11.81 dBm and 37.20 % PAE with the returns in.
   * - R45
     - D is 1.33 V at tt as M1's gate crosses half the supply, so the switch no longer closes near zero voltage, which costs more than the 2.4 mW that PAE 40 % at tt needs.
     - stretch row
     - open. A retune of Cp, Ls, the block and Ldc with D at turn-on as its aim is the next design step, with the eight-phase vswr bench and the gap benches at the fast corners in its loop (R53).
     - The pa bench prints d_turn_on_v at every corner (1.38 V at tt in the CI run of dcd792c).
   * - R46
     - The block and the trap detune together, so H2 is -31.7 dBc at ff_cold and 2.40 GHz, and H3 is -21.5 to -23.2 dBc with no row.
     - erodes margin
     - open. H2 at the band edges and H3 in the pa bench go with the retune of R45.
     - h2 at 2.45 GHz at every corner.
   * - R47
     - VSWR 3:1 at 135 degrees puts 3.17 V on M2 at ff_cold, against 2.87 V at the bench's four phases.
     - erodes margin
     - open. The vswr bench at every 45 degrees goes with the retune of R45.
     - The vswr bench at 0, 90, 180 and 270 degrees.
   * - R48
     - The model's stated cause of its ss_hot slope is not what a run shows: the tables hold the loss, and the model's VG2 and fixed X capacitance set its error.
     - records wrong
     - doc/amam.md states the review's reading. VG2 with the carrier on and X's capacitance against its voltage in the model are open.
     - The review's evaluation of the ss_hot tables at the transistors' waveforms, as doc/amam.md gives it. No run of a corrected model yet.
   * - R49
     - The test of ``model solve --vddpa`` reads only the printed supply, so a solve at the wrong supply passes.
     - a check that cannot fail
     - The test compares the Pout printed at --vddpa 1.3 with a solve of the network at 1.3 V, and with the one at 1.1 V.
     - tests/test_model.py. A copy of the model that solves at the block file's supply while printing 1.3 V fails it.
   * - R50
     - The datasheet, rf_input's and out_match's notes and the failure note on MP5 disagree with the runs.
     - low
     - The MP5 note names VBAT's carrier and the reactances behind it, the datasheet's figures come from the last clean-clone CI run, and rf_input's and out_match's notes give 10 against 6 um and 0.04 dB and 0.47 points (40036f7).
     - Reading the documents against the clean-clone CI run named in the README.
   * - R51
     - CI costs 211 CPU minutes, past 105 minutes on 2 cores.
     - the landing on a smaller machine
     - .ci/run prints its own CPU time. The gap benches share one deck a corner with their stress kept apart by window, the enable bench saves only the devices' nodes and stops 100 ns after EN rises again, the pa, band, gap_return and vswr benches start from the guard's released state with VG2 held as the carrier starts, the off bench runs 100 ns, and the gaps and bursts benches cap their step at 20 ps. No row, corner or fault was dropped.
     - The clean-clone run of a92aeda took 133.7 CPU minutes (22.1 minutes on 8 cores), against 178 for dcd792c. The same runs took 151.8, 159.6, 142.9 and 127.5 in the runs of 3415977, ddbd6f6, c81b1c4 and 720765d, as the machine's speed varied.

Review of the third revision
----------------------------

One reviewer, who had no part in it, read the revision that answers the review of the hardened design, by hand calculation only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R52
     - Changing rf_input's disabled state trades R41 for another stress or the off row: a switch on its gate sees the disabled carrier at -0.6 V against VDDD, and without the clamp the carrier toggles the taper while disabled.
     - high
     - The guard waits after EN rises until rf_input has settled, and rf_input stays as it is.
     - As R41.
   * - R53
     - A retune for zero-voltage switching walks M2 back towards the hv limit, about 3.70 V into VSWR 3:1 at 135 degrees.
     - high
     - The eight-phase vswr bench and the gap benches at the fast corners belong in the retune's loop, with about 3.4 V as the hv aim.
     - open, with R45.
   * - R54
     - A NISO filter in the bias cell cannot pass LVS, and the top level's well junction on VBAT hides the current from the benches.
     - medium
     - RN sits in pa_core beside the VBAT tiles, and the top level's well junction is on NISO.
     - core.toml passes lvs with RN, and the pa bench prints the pin's carrier current at every corner.
   * - R55
     - A coarser time step does not buy CI's budget, since the carrier's edges set the step.
     - medium
     - The benches that share the guard's idle start share one deck a corner. A 20 ps cap saved time only where the carrier is off for long, in the gaps and bursts benches, and none in enable and vswr.
     - As R51. Side by side at tt the gaps bench took 507 CPU seconds at a 20 ps cap against 546 at 8 ps, and the enable bench 176 against 164.

Review of the guard's wait after EN rises
-----------------------------------------

One reviewer, who had no part in it, read the idle guard's wait after EN rises (0c99f65) before it was tuned, with eleven runs of the no-carrier, enable and three review decks on a copy at ss_cold, ff_cold and ff_hot. EN rising with RFIN silent released the guard in no run (HOLDB below 3 mV), and MNC stayed within 19 mV of VDDD. The wait ended 2.1 to 2.2 times later than the squarer's last read of rf_input's start-up swing at ss_cold and ff_cold. EN pulses shorter than the wait, glitches of 0.3 to 3 ns and EN falling inside the wait restarted the wait and released nothing. Its findings are numbered W1 to W5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - No row read the no-carrier bench at the commit reviewed.
     - medium
     - Rows stress_lv_no_carrier, stress_hv_no_carrier, their VBAT 3.6 V rows at tt and ss, and guard_hold_no_carrier (b5376c3).
     - no_carrier at every corner in CI.
   * - W2
     - The wait starts when ENB falls, at EN of about 0.66 V, while rf_input starts near VDDD less M4's threshold. On EN edges of 0.5 us and longer at ff_cold, and 1 us at ff_hot, rf_input's rail comes up 47 to 101 ns after the wait ends. No swing was read there, since rf_input does not overshoot on such edges.
     - medium
     - The datasheet asks for EN edges of 100 ns or less. Starting the wait from rf_input's own header, whatever EN's edge, is open.
     - The review's EN ramps of 100 ns to 1 us at ss_cold, ff_cold and ff_hot. No bench of the project runs slow EN edges.
   * - W3
     - WAIT has no hysteresis. With the carrier on it crossed half of VDDD 3 to 7 times as it fell, and at ff_cold HOLDB released, held and released again within 0.35 ns with VG2 at 0.
     - low to medium
     - WAIT comes from a Schmitt trigger with its feedback on the p side (a295135).
     - The review's carrier-during-the-wait deck at ff_cold: WAIT crosses once at each edge and HOLDB releases once.
   * - W4
     - As EN falls with the carrier on, MNQ pulls Q down in 0.15 ns and QB kicks ACT 87 mV past VDDD, for 1.3845 V on MNI2 at ss_cold and VBAT 3.6 V, the worst lv pair of that run.
     - low
     - CACT, 10 fF on ACT (a295135).
     - enable at ss_cold, 1.3 V and VBAT 3.6 V: ACT 34 mV past VDDD, MNI2 1.3491 V.
   * - W5
     - After short bursts with EN high (1 to 20 ns), the hold lifts CBLO 61 to 106 mV past VDDD through MNB1, and MNC takes 1.3798 V at ff_cold. No CI bench makes short bursts, and ss_cold was not run for them.
     - medium
     - A burst sweep at ss_cold and ss_hot at 1.3 V and VBAT 3.6 V broke no limit (lv 1.3804 V on MNC, and 3.36 V on the bias cell's MNH after a 1 ns burst), so CBLO's drive is unchanged. The bursts bench now runs bursts of 1, 3, 10 and 20 ns at every corner. Its worst lv pair is MNC after the 10 ns burst at ff_hot, 1.3958 V, which leaves little margin: driving CBLO from a gate, not through RC, is open.
     - bursts at every corner in CI, rows stress_lv_burst, stress_hv_burst, their VBAT 3.6 V rows and guard_hold_after_bursts.

Wide-metal spaces of the drawn core
-----------------------------------

A run of the kit's rule Mn.f (0.6 um beside metal wider than 10 um over a run of more than 10 um) on the core of 9e912ad, outside CI, found one gap. Its finding is numbered L1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - VSS's rise faced the inverter's VSS stripe at 0.3 um over 12.4 um in Metal2 and Metal3, at (83.12, -14.29) um.
     - high
     - The rise stops 0.6 um below the stripe (cfe38d9).
     - A scratch KLayout space check of Metal1 to Metal5 on cfe38d9, notches included, finds no gap that breaks Mn.f. The run of 720765d passes signoff's drc, lvs and pex on it. No check in CI reports such a gap within one polygon.
