belpae carrier gaps of 1, 5, 50 and 500 ns with EN high, and EN falling inside a 50 ns gap
.include netlist/belpae.spice
.option method=gear reltol=1e-4

* 0 dBm available from 50 ohm, as in pa.sp, switched by gate (0 or 1, 20 ps edges). The
* operating point is the idle guard's hold, so the first burst is the first carrier after
* power-up. Bursts of 200 ns bring VG2 within 5 mV of its settled value at ss before each gap.
* Three sequences follow one another, each in its own window of the stress figures, and the second
* and third windows open 10 ns before their first gap. Each sequence is shifted by a whole number of
* 20 ns (49 carrier periods), so that its gaps stop the carrier at the phases of the separate benches
* that held them.
* short, window 0 to 620 ns:
*   burst 1     10 to 210 ns     gap 1 ns, stopping at 180 deg
*   burst 2    211 to 411 ns     gap 5 ns, stopping at 342 deg
*   burst 3    416 to 630 ns     the restart after the guard releases
* long, window 620 to 1320 ns:
*   gap 500 ns from 630 ns, stopping at 180 deg
*   burst 4   1130 to 1330 ns    the restart after the guard releases
* enable, window 1320 to 1830 ns:
*   gap 50 ns from 1330 ns, stopping at 180 deg
*   burst 5   1380 to 1580.1 ns  gap 50 ns, stopping at 88 deg, EN low 1583 to 1730 ns
*   burst 6   1630 to 1830 ns    EN rises at 1730 ns with the carrier on
vgate gate 0 pwl(0 0 10n 0 10.02n 1 210n 1 210.02n 0 211n 0 211.02n 1
+ 411n 1 411.02n 0 416n 0 416.02n 1 630n 1 630.02n 0 1130n 0 1130.02n 1
+ 1330n 1 1330.02n 0 1380n 0 1380.02n 1 1580.1n 1 1580.12n 0 1630n 0 1630.02n 1)
bsource source 0 v = 0.6325 * sin(2 * 3.14159265358979 * 2.45e9 * time) * v(gate)
rsource source rfin 50

xdut rfin rfout en vddpa_pin vddd_pin vbat_pin 0 belpae
rload rfout 0 50

vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vbat vbat 0 {vbat}
ven en_source 0 pwl(0 {vdd} 1583n {vdd} 1583.1n 0 1730n 0 1730.1n {vdd})
rdrive en_source en 50

* supply impedance of the datasheet
rpa_supply vddpa vddpa_wire 0.1
lpa_supply vddpa_wire vddpa_pin 1n
rdd_supply vddd vddd_wire 0.1
ldd_supply vddd_wire vddd_pin 1n
rbat_supply vbat vbat_wire 0.1
lbat_supply vbat_wire vbat_pin 1n

* belpae.stressrun adds every device terminal for the stress reader
.save v(rfout) v(xdut.mid) v(xdut.x) v(xdut.vg2)
.control
* A quarter of the run has no carrier or EN low, where an 8 ps cap set the step. With 20 ps the
* figures at tt stay within 0.4 mV of it, in 93 % of its time.
tran 5p 1830n 0 20p
write gaps.raw

* SHORT GAPS
* Cb as the carrier returns, and X's peak over the 60 ns that follow
meas tran cb_at_1ns_v find v(xdut.mid) at=211n
meas tran cb_at_5ns_v find v(xdut.mid) at=416n
meas tran x_after_1ns_v max v(xdut.x) from=211n to=271n
meas tran x_after_5ns_v max v(xdut.x) from=416n to=476n

* VG2 settled before each gap: its mean over the last 10 ns against 50 ns earlier
meas tran vg2_b1_v avg v(xdut.vg2) from=200n to=210n
meas tran vg2_b1_early avg v(xdut.vg2) from=150n to=160n
meas tran vg2_b2_v avg v(xdut.vg2) from=401n to=411n
meas tran vg2_b2_early avg v(xdut.vg2) from=351n to=361n
let vg2_settle_mv = 1e3 * max(abs(vg2_b1_v - vg2_b1_early), abs(vg2_b2_v - vg2_b2_early))
echo "vg2_settle_mv = $&vg2_settle_mv"

* LONG GAP
meas tran cb_at_500ns_v find v(xdut.mid) at=1130n
meas tran x_after_500ns_v max v(xdut.x) from=1130n to=1190n
meas tran vg2_b3_v avg v(xdut.vg2) from=620n to=630n
meas tran vg2_b3_early avg v(xdut.vg2) from=570n to=580n
let long_vg2_settle_mv = 1e3 * abs(vg2_b3_v - vg2_b3_early)
echo "long_vg2_settle_mv = $&long_vg2_settle_mv"

* the output's level before the gap
meas tran long_final_v max v(rfout) from=601n to=630n
* The first sample within 1 dB of that level, within the window. A vector search in place of
* meas when, so that an output that never returns prints a time past the run, not an error.
let threshold = long_final_v * 0.8913
let returned = (time ge 1130e-9) and (time le 1320e-9) and (v(rfout) ge threshold)
let back_at = vecmin(time + 1 - returned)
let long_recover_ns = (back_at - 1130e-9) * 1e9
echo "long_recover_ns = $&long_recover_ns"

* GAPS WITH EN FALLING
* Cb as the carrier returns, or as EN rises, and X's peak over the 60 ns that follow
meas tran cb_at_50ns_v find v(xdut.mid) at=1380n
meas tran cb_at_en_rise_v find v(xdut.mid) at=1730n
meas tran x_after_50ns_v max v(xdut.x) from=1380n to=1440n
meas tran x_after_en_rise_v max v(xdut.x) from=1730n to=1790n
meas tran vg2_b4_v avg v(xdut.vg2) from=1320n to=1330n
meas tran vg2_b4_early avg v(xdut.vg2) from=1270n to=1280n
meas tran vg2_b5_v avg v(xdut.vg2) from=1570.1n to=1580.1n
meas tran vg2_b5_early avg v(xdut.vg2) from=1520.1n to=1530.1n
let enable_vg2_settle_mv = 1e3 * max(abs(vg2_b4_v - vg2_b4_early), abs(vg2_b5_v - vg2_b5_early))
echo "enable_vg2_settle_mv = $&enable_vg2_settle_mv"

* the output's level before the first gap, and its return after EN rises
meas tran enable_final_v max v(rfout) from=1301n to=1330n
let threshold = enable_final_v * 0.8913
let returned = (time ge 1730e-9) and (v(rfout) ge threshold)
let back_at = vecmin(time + 1 - returned)
let enable_recover_ns = (back_at - 1730e-9) * 1e9
echo "enable_recover_ns = $&enable_recover_ns"
.endc
.end
