belpae steady state at 2.45 GHz
.include netlist/belpae.spice
.option method=gear reltol=1e-4

* drain supply, the corner's own unless a sweep sets it (--at vddpa=...)
.param vddpa = {vdd}

* 0 dBm available from 50 ohm
vrf source 0 sin(0 0.6325 2.45e9)
rsource source rfin 50

xdut rfin rfout en vddpa_pin vddd_pin vbat_pin 0 belpae
rload rfout 0 50

vpa vddpa 0 {vddpa}
vdd vddd 0 {vdd}
vbat vbat 0 {vbat}

* supply impedance of the datasheet
rpa_supply vddpa vddpa_wire 0.1
lpa_supply vddpa_wire vddpa_pin 1n
rdd_supply vddd vddd_wire 0.1
ldd_supply vddd_wire vddd_pin 1n
rbat_supply vbat vbat_wire 0.1
lbat_supply vbat_wire vbat_pin 1n
ven en_source 0 {vdd}
rdrive en_source en 50

* settled start
* The operating point is the idle guard's released state, its latch set and Q charged as a running
* carrier keeps them, so that VG2 and the bias start at their settled values, not at the guard's hold.
* Started from the hold, VG2 was still 7 mV short of its settled value at 200 ns at ss_hot. The start
* itself is no state of the macro, and the gaps bench holds the first carrier after power-up.
.ic v(xdut.xguard.q)={vdd} v(xdut.xguard.runb)=0

* VG2 held at its operating point through 1 ohm that grows e-fold every 2 ns
* M2's gate charge as the carrier starts pulls VG2 down 20 mV, which the bias returns only over
* hundreds of ns at ss. A hold cut at once leaves the carrier current it carried as a step on VG2.
chold vg2_hold 0 1u
bhold xdut.vg2 vg2_hold i = (v(xdut.vg2) - v(vg2_hold)) * exp(-time / 2n)

* M1's threshold at the corner: one of its eight units, apart, at 50 mV
xthreshold threshold_d threshold_g 0 0 sg13_lv_nmos w=80u l=0.13u ng=16
vthreshold_d threshold_d 0 0.05
vthreshold_g threshold_g 0 {vdd / 2}

.save v(rfout) i(vpa) i(vdd) i(vbat) v(vddpa) v(vddd) v(vbat) v(xdut.d) v(xdut.x) v(xdut.vg2) v(xdut.xcore.gate)
.save i(l.xdut.xmatch.xldc.l1) i(l.xdut.xmatch.xls.l1) i(l.xdut.xtank.xlx.l1)
.control
op
let threshold = @n.xthreshold.nsg13_lv_nmos[vth]
set threshold = "$&threshold"
echo "m1_threshold_v = $threshold"
tran 2p 50n 0 4p
write pa.raw v(rfout) i(vpa) i(vdd) i(vbat) v(vddpa) v(vddd) v(vbat) v(xdut.d) v(xdut.x)

* last 24 whole cycles
let start = 50e-9 - 24 / 2.45e9
meas tran d_peak_v max v(xdut.d) from=$&start to=50n
meas tran x_peak_v max v(xdut.x) from=$&start to=50n
meas tran x_min_v min v(xdut.x) from=$&start to=50n
meas tran vg2_v avg v(xdut.vg2) from=$&start to=50n

* VG2's drift: its mean over those cycles against the 24 cycles before
let early_start = start - 24 / 2.45e9
meas tran vg2_early_v avg v(xdut.vg2) from=$&early_start to=$&start
let vg2_drift_mv = (vg2_v - vg2_early_v) * 1e3
echo "vg2_drift_mv = $&vg2_drift_mv"

* drain voltage as M1's gate crosses half the supply rising
meas tran vddd_v avg v(vddd) from=$&start to=50n
let half = vddd_v / 2
meas tran d_turn_on_v find v(xdut.d) when v(xdut.xcore.gate)=$&half rise=1 from=$&start

* drain voltage as M1's gate crosses its threshold rising
meas tran d_threshold_v find v(xdut.d) when v(xdut.xcore.gate)=$threshold rise=1 from=$&start

* driver power
let driver_power = -v(vddd) * i(vdd) * 1e3
meas tran vddd_mw avg driver_power from=$&start to=50n

* carrier current at the VBAT pin
* The battery's current through the supply's 1 nH, as its largest deviation from its own mean.
meas tran vbat_mean_a avg i(vbat) from=$&start to=50n
let vbat_deviation_ma = abs(i(vbat) - vbat_mean_a) * 1e3
meas tran vbat_deviation_max max vbat_deviation_ma from=$&start to=50n
let vbat_carrier_ma = vbat_deviation_max
echo "vbat_carrier_ma = $&vbat_carrier_ma"

* switch path: power into D less the tank's, so that it holds on the extracted core too
let into_drain = i(l.xdut.xmatch.xldc.l1) - i(l.xdut.xmatch.xls.l1)
let switch_power = (v(xdut.d) * into_drain - v(xdut.x) * i(l.xdut.xtank.xlx.l1)) * 1e3
meas tran switch_mw avg switch_power from=$&start to=50n
.endc
.end
