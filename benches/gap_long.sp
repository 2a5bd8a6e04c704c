belpae a long carrier gap with EN high
.include netlist/belpae.spice
.option method=gear reltol=1e-4

* 0 dBm available from 50 ohm, as in pa.sp, switched by gate (0 or 1, 20 ps edges). The
* operating point is the idle guard's hold, so the first burst is the first carrier after
* power-up. A burst of 200 ns brings VG2 within 5 mV of its settled value at ss before the gap.
*   burst 1   10 to 210 ns   gap 500 ns, stopping at 180 deg
*   burst 2  710 to 810 ns, the restart after the guard releases
vgate gate 0 pwl(0 0 10n 0 10.02n 1 210n 1 210.02n 0 710n 0 710.02n 1)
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
* No maximum step: the circuit rests in the gap, where the step grows to 100 ps. In the bursts the
* truncation error holds the step near 4 ps, as under an 8 ps maximum (at ss_cold, 1.3 V, the largest
* pairs moved by under 1 mV against it) and the run takes two thirds of the time.
tran 100p 810n
write gap_long.raw

* Cb as the carrier returns, and X's peak over the 60 ns that follow
meas tran cb_at_500ns_v find v(xdut.mid) at=710n
meas tran x_after_500ns_v max v(xdut.x) from=710n to=770n

* the output's level before the gap
meas tran final_v max v(rfout) from=181n to=210n
* The first sample within 1 dB of that level. A vector search in place of meas when, so
* that an output that never returns prints a time past the run, not an error.
let threshold = final_v * 0.8913
let returned = (time ge 710e-9) and (v(rfout) ge threshold)
let back_at = vecmin(time + 1 - returned)
let recover_ns = (back_at - 710e-9) * 1e9
echo "recover_ns = $&recover_ns"
.endc
.end
