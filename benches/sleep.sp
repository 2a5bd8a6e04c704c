belpae asleep: VDDD and VDDPA off, VBAT up, EN low, carrier off
.include netlist/belpae.spice
* Every node gets 1 Tohm to ground, as in idle.sp: with VDDD off, leakage alone sets the floating nodes.
.option method=gear reltol=1e-4 rshunt=1e12

* VDDD's level: 0 for sleep; the reversed order (VDDD up, VBAT at 0) sets sleep_vddd = {vdd} and vbat = 0
.param sleep_vddd = 0

* carrier off: a silent 50 ohm source
rsource rfin 0 50

xdut rfin rfout en vddpa vddd vbat 0 belpae
rload rfout 0 50

vpa vddpa 0 {sleep_vddd}
vdd vddd 0 {sleep_vddd}
vbat vbat 0 {vbat}
ven en_source 0 0
rdrive en_source en 50

.save all
.control
tran 1n 200n 0 1n
write sleep.raw all
meas tran ipa avg i(vpa) from=100n to=200n
meas tran idd avg i(vdd) from=100n to=200n
meas tran ibat avg i(vbat) from=100n to=200n
* current that each rail delivers; a rail that takes current in reads negative
let vddpa_ua = -ipa * 1e6
let vddd_ua = -idd * 1e6
let vbat_ua = -ibat * 1e6
echo "vddpa_ua = $&vddpa_ua"
echo "vddd_ua = $&vddd_ua"
echo "vbat_ua = $&vbat_ua"
* forward bias of the isolated p-wells (T in IWT, VG2 in IWO, X in the core's well) and of P (MPS's
* drain) against the n-wells they rest on, VBAT and the core's NISO: above 0.4 V a junction conducts
let t_well = v(xdut.xbias.t) - v(vbat)
let vg2_well = v(xdut.vg2) - v(vbat)
let x_well = v(xdut.x) - v(xdut.niso)
let p_well = v(xdut.xbias.p) - v(vbat)
meas tran t_well_fwd_v avg t_well from=100n to=200n
meas tran vg2_well_fwd_v avg vg2_well from=100n to=200n
meas tran x_well_fwd_v avg x_well from=100n to=200n
meas tran p_well_fwd_v avg p_well from=100n to=200n
.endc
.end
