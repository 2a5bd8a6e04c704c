belpae output's return after a 5 ns carrier gap with EN high
.include netlist/belpae.spice
.option method=gear reltol=1e-4

* 0 dBm available from 50 ohm, as in pa.sp, switched by gate (0 or 1, 20 ps edges). The
* operating point is the idle guard's hold, so the first burst is the first carrier after
* power-up, and the guard has to let the output return twice.
*   burst 1   10 to 130 ns   gap 5 ns, stopping at 180 deg
*   burst 2  135 to 235 ns
vgate gate 0 pwl(0 0 10n 0 10.02n 1 130n 1 130.02n 0 135n 0 135.02n 1)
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

.save v(rfout) v(xdut.mid) v(xdut.vg2)
.control
tran 5p 235n 0 8p

* output over the last 20 ns of each burst
meas tran before_v max v(rfout) from=110n to=130n
meas tran after_v max v(rfout) from=215n to=235n
let return_db = 20 * log10(after_v / before_v)
echo "return_db = $&return_db"

* The first sample within 1 dB of the level before the gap. A vector search in place of
* meas when, so that an output that never returns prints a time past the run, not an error.
let threshold = before_v * 0.8913
let returned = (time ge 135e-9) and (v(rfout) ge threshold)
let back_at = vecmin(time + 1 - returned)
let recover_ns = (back_at - 135e-9) * 1e9
echo "recover_ns = $&recover_ns"

* Cb as the carrier returns
meas tran cb_at_return_v find v(xdut.mid) at=135n
.endc
.end
