belpae into an antenna of VSWR 3:1 at four phases
.include netlist/belpae.spice
.option method=gear reltol=1e-4

* Load of reflection 0.5 from 50 ohm, sized at 2.45 GHz
* v(phase) at 0, 1, 2 or 3 V selects the branch of 0, 90, 180 or 270 degrees. Each switch is 1 mohm at
* its own number and rises tenfold for each tenth of a volt away, to 10 Mohm, so that the reflection
* stays within 0.5 while one branch opens and the next closes.
.subckt vswr_load port phase
* 0 deg: 150 ohm, (150 - 50) / (150 + 50) = 0.5
bswitch0 port near0 i = v(port, near0) * exp(2.302585 * (3 - 10 * min(abs(v(phase)), 1)))
r0 near0 0 150
* 90 deg: 30 + j40 ohm, j40 from 40 / (2 pi 2.45 GHz) = 2.598 nH
bswitch90 port near90 i = v(port, near90) * exp(2.302585 * (3 - 10 * min(abs(v(phase) - 1), 1)))
r90 near90 series90 30
l90 series90 0 2.598n
* 180 deg: 16.67 ohm, (16.67 - 50) / (16.67 + 50) = -0.5
bswitch180 port near180 i = v(port, near180) * exp(2.302585 * (3 - 10 * min(abs(v(phase) - 2), 1)))
r180 near180 0 16.667
* 270 deg: 30 - j40 ohm, -j40 from 1 / (2 pi 2.45 GHz 40 ohm) = 1.624 pF
bswitch270 port near270 i = v(port, near270) * exp(2.302585 * (3 - 10 * min(abs(v(phase) - 3), 1)))
r270 near270 series270 30
c270 series270 0 1.624p
.ends

* 0 dBm available from 50 ohm, as in pa.sp
vrf source 0 sin(0 0.6325 2.45e9)
rsource source rfin 50

xdut rfin rfout en vddpa_pin vddd_pin vbat_pin 0 belpae
vload rfout antenna 0
xantenna antenna phase vswr_load

* settled start
* The operating point is the idle guard's released state, its latch set and Q charged as a running
* carrier keeps them, so that VG2 and the bias start at their settled values, as in pa.sp. With no
* carrier at that point X and Cb sit near 1 V, so the carrier's start rings X far above its running
* level. That start is no state of the macro, and the gaps bench holds the first carrier after
* power-up, so the stress figures cover from 30 ns to the end (belpae.stressrun --window).
.ic v(xdut.xguard.q)={vdd} v(xdut.xguard.runb)=0

* VG2 held at its operating point through 1 ohm that grows e-fold every 2 ns
* M2's gate charge as the carrier starts pulls VG2 down 20 mV, which the bias returns only over
* hundreds of ns at ss. A hold cut at once leaves the carrier current it carried as a step on VG2.
chold vg2_hold 0 1u
bhold xdut.vg2 vg2_hold i = (v(xdut.vg2) - v(vg2_hold)) * exp(-time / 2n)

* Load phase over the run
* Phase 0 holds 50 ns, as the start settles within about 40 ns. Each change is a 10 ns ramp, since a
* switch in 20 ps adds a transient of 27 to 40 mV to the hv figure that a slow antenna change would
* not. In the 30 ns of hold that follow, the stress reaches its level within 3 ns and the output is
* within 0.02 dB of its level 30 ns later.
vphase phase 0 pwl(0 0 50n 0 60n 1 90n 1 100n 2 130n 2 140n 3)

vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vbat vbat 0 {vbat}
ven en 0 {vdd}

* supply impedance of the datasheet
rpa_supply vddpa vddpa_wire 0.1
lpa_supply vddpa_wire vddpa_pin 1n
rdd_supply vddd vddd_wire 0.1
ldd_supply vddd_wire vddd_pin 1n
rbat_supply vbat vbat_wire 0.1
lbat_supply vbat_wire vbat_pin 1n

* belpae.stressrun adds every device terminal for the stress reader
.save v(rfout) i(vload)
.control
tran 5p 170n 0 8p
write vswr.raw

* Power into the load over the last 24 whole cycles of each phase, and over the 24 cycles before
let delivered = v(rfout) * i(vload)
let cycles = 24 / 2.45e9

* phase 0
let stop = 50e-9
let start = stop - cycles
let before = start - cycles
meas tran pout_0_w avg delivered from=$&start to=$&stop
meas tran pout_0_before_w avg delivered from=$&before to=$&start
let pout_0_dbm = 10 * log10(pout_0_w / 1e-3)
let change0 = abs(pout_0_dbm - 10 * log10(pout_0_before_w / 1e-3))
echo "pout_0_dbm = $&pout_0_dbm"

* phase 90
let stop = 90e-9
let start = stop - cycles
let before = start - cycles
meas tran pout_90_w avg delivered from=$&start to=$&stop
meas tran pout_90_before_w avg delivered from=$&before to=$&start
let pout_90_dbm = 10 * log10(pout_90_w / 1e-3)
let change90 = abs(pout_90_dbm - 10 * log10(pout_90_before_w / 1e-3))
echo "pout_90_dbm = $&pout_90_dbm"

* phase 180
let stop = 130e-9
let start = stop - cycles
let before = start - cycles
meas tran pout_180_w avg delivered from=$&start to=$&stop
meas tran pout_180_before_w avg delivered from=$&before to=$&start
let pout_180_dbm = 10 * log10(pout_180_w / 1e-3)
let change180 = abs(pout_180_dbm - 10 * log10(pout_180_before_w / 1e-3))
echo "pout_180_dbm = $&pout_180_dbm"

* phase 270
let stop = 170e-9
let start = stop - cycles
let before = start - cycles
meas tran pout_270_w avg delivered from=$&start to=$&stop
meas tran pout_270_before_w avg delivered from=$&before to=$&start
let pout_270_dbm = 10 * log10(pout_270_w / 1e-3)
let change270 = abs(pout_270_dbm - 10 * log10(pout_270_before_w / 1e-3))
echo "pout_270_dbm = $&pout_270_dbm"

* largest change of the four
compose changes values $&change0 $&change90 $&change180 $&change270
let pout_settle_db = vecmax(changes)
echo "pout_settle_db = $&pout_settle_db"
.endc
.end
