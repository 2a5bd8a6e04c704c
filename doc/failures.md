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

Fix, not yet built: a series Lx and Cb from X to VSS (the x_tank cell) resonates X's capacitance at the carrier, as in the tuned-out inductor of the reference design (RF CMOS Class-E Power Amplifier Design, Chapter 2.1.3). A run of the first cut with Lx = 1.31 nH and Cb = 15 pF gave 45.0 % at ss_hot. Until it is built, drain_efficiency stays in signoff/pending with its best figure.

## PAE of 30 % at typical

The stretch row pae_typ asks 40 %. The first cut gives 30.0 % at tt, and VDDD delivers 9.39 mW (pa bench, schematic, CI run of 686697c). The split of that power comes from the review of the first cut. With M1's gate driven by an ideal source VDDD falls to 2.6 mA, so the last inverter and M1's gate take about 6.3 mW and the taper most of the rest, much of it crowbar current while its early stages follow the slow sine. The drain efficiency of the previous entry costs the rest.

Fix, not yet built: sharper early taper stages with ratios near 3 to 4, and the tank at X. The row is a stretch row and gates nothing.

## Idle bench with no operating point

The idle bench (EN high, RFIN silent) starts with EN low. Run over 10 mismatch samples at ss_cold (`signoff sim signoff/belpae.toml idle --corner ss_cold`), sample 7 found no operating point: gmin stepping, source stepping and the transient operating point all failed, and the run gave no figure.

Cause: with EN low several nets are held only by junction leakage, which is smallest at -20 C. X rests at 0.15 V between an open M1 and an open M2, and the bias cell's VREF, VS and P rest within a few millivolts of VSS. The solver finds no well-conditioned path to them in that sample.

Fix: the idle bench sets rshunt=1e12, so every node has 1 Tohm to ground. That adds at most about 1 pA for each node, against the 10 uA limit of its rows, and sample 7 then gives 0.18 uA from VDDPA. The off and enable benches also start disabled, but they run no mismatch samples and have not shown the failure, so they are unchanged.
