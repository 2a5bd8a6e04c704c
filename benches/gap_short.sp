belpae short carrier gaps with EN high
.include netlist/belpae.spice
.option method=gear reltol=1e-4

* 0 dBm available from 50 ohm, as in pa.sp, switched by gate (0 or 1, 20 ps edges). The
* operating point is the idle guard's hold, so the first burst is the first carrier after
* power-up. Bursts of 200 ns bring VG2 within 5 mV of its settled value at ss before each gap.
*   burst 1   10 to 210 ns   gap 1 ns, stopping at 180 deg
*   burst 2  211 to 411 ns   gap 5 ns, stopping at 342 deg
*   burst 3  416 to 516 ns, the restart after the guard releases
vgate gate 0 pwl(0 0 10n 0 10.02n 1 210n 1 210.02n 0 211n 0 211.02n 1
+ 411n 1 411.02n 0 416n 0 416.02n 1)
bsource source 0 v = 0.6325 * sin(2 * 3.14159265358979 * 2.45e9 * time) * v(gate)
rsource source rfin 50

xdut rfin rfout en vddpa_pin vddd_pin vbat_pin 0 belpae
rload rfout 0 50

vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vbat vbat 0 {vbat}
ven en_source 0 {vdd}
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
tran 5p 516n 0 8p
write gap_short.raw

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
.endc
.end
