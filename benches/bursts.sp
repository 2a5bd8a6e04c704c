belpae short bursts of carrier with EN high
.include netlist/belpae.spice
.option method=gear reltol=1e-4

* 0 dBm available from 50 ohm, as in pa.sp, switched by gate (0 or 1, 20 ps edges). The operating
* point is the idle guard's hold with EN high. Each burst releases the guard and stops before VG2 and
* the switch have settled, and the guard holds again with them part way up. 100 ns of idle between
* bursts is past the guard's discharge of X and Cb.
*   burst  1 ns   10 to 11 ns
*   burst  3 ns  110 to 113 ns
*   burst 10 ns  210 to 220 ns
*   burst 20 ns  320 to 340 ns, then 100 ns of idle
vgate gate 0 pwl(0 0 10n 0 10.02n 1 11n 1 11.02n 0 110n 0 110.02n 1 113n 1 113.02n 0
+ 210n 0 210.02n 1 220n 1 220.02n 0 320n 0 320.02n 1 340n 1 340.02n 0)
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
.save v(rfout) v(xdut.holdb) v(xdut.vg2) v(xdut.x) v(xdut.mid)
.control
* The carrier is off for most of the run, so the step is capped at 20 ps, as in no_carrier.sp. At tt
* and ff_hot the figures match an 8 ps cap within 0.4 mV, in 58 % of its time.
tran 5p 440n 0 20p
write bursts.raw

* the guard releases for each burst and holds again after it
meas tran holdb_max_v max v(xdut.holdb)
* taken as a magnitude, since a hold that rests a microvolt below VSS is no release
let holdb_magnitude = abs(v(xdut.holdb))
meas tran holdb_end_v max holdb_magnitude from=400n to=440n
meas tran vg2_max_v max v(xdut.vg2)
meas tran x_max_v max v(xdut.x)
.endc
.end
