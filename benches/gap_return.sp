belpae output's return after a 5 ns carrier gap with EN high
.include netlist/belpae.spice
.option method=gear reltol=1e-4

* 0 dBm available from 50 ohm, as in pa.sp, switched by gate (0 or 1, 20 ps edges). The carrier
* starts at 180 deg, so that it stops at 180 deg at 60 ns.
*   burst 1    0 to 60 ns    gap 5 ns, stopping at 180 deg
*   burst 2   65 to 165 ns
vgate gate 0 pwl(0 1 60n 1 60.02n 0 65n 0 65.02n 1)
bsource source 0 v = 0.6325 * sin(2 * 3.14159265358979 * (2.45e9 * time + 0.5)) * v(gate)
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

* settled start, as in pa.sp
* The operating point is the idle guard's released state, so that the first burst runs at the
* operating point and the gap is the guard's first hold. The gaps bench holds the first carrier
* after power-up.
.ic v(xdut.xguard.q)={vdd} v(xdut.xguard.runb)=0

* VG2 held at its operating point through 1 ohm that grows e-fold every 2 ns
chold vg2_hold 0 1u
bhold xdut.vg2 vg2_hold i = (v(xdut.vg2) - v(vg2_hold)) * exp(-time / 2n)

.save v(rfout) v(xdut.mid) v(xdut.vg2)
.control
tran 5p 165n 0 8p

* output over the last 20 ns of each burst
meas tran before_v max v(rfout) from=40n to=60n
meas tran after_v max v(rfout) from=145n to=165n
let return_db = 20 * log10(after_v / before_v)
echo "return_db = $&return_db"

* The first sample within 1 dB of the level before the gap. A vector search in place of
* meas when, so that an output that never returns prints a time past the run, not an error.
let threshold = before_v * 0.8913
let returned = (time ge 65e-9) and (v(rfout) ge threshold)
let back_at = vecmin(time + 1 - returned)
let recover_ns = (back_at - 65e-9) * 1e9
echo "recover_ns = $&recover_ns"

* Cb as the carrier returns
meas tran cb_at_return_v find v(xdut.mid) at=65n
.endc
.end
