belpae disabled with the carrier on
.include netlist/belpae.spice
.option method=gear reltol=1e-4

vrf source 0 sin(0 0.6325 2.45e9)
rsource source rfin 50

xdut rfin rfout en vddpa_pin vddd_pin vbat_pin 0 belpae
rload rfout 0 50

vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vbat vbat 0 {vbat}

* supply impedance of the datasheet
rpa_supply vddpa vddpa_wire 0.1
lpa_supply vddpa_wire vddpa_pin 1n
rdd_supply vddd vddd_wire 0.1
ldd_supply vddd_wire vddd_pin 1n
rbat_supply vbat vbat_wire 0.1
lbat_supply vbat_wire vbat_pin 1n
ven en_source 0 0
rdrive en_source en 50

.save i(vpa) i(vdd) i(vbat)
.control
tran 5p 100n 0 8p
* 120 whole carrier cycles at the end
let start = 100e-9 - 120 / 2.45e9
meas tran ipa avg i(vpa) from=$&start to=100n
meas tran idd avg i(vdd) from=$&start to=100n
meas tran ibat avg i(vbat) from=$&start to=100n
let total = -(ipa + idd + ibat) * 1e6
echo "current_ua = $&total"
let ipa_ua = -ipa * 1e6
let idd_ua = -idd * 1e6
let ibat_ua = -ibat * 1e6
echo "vddpa_ua = $&ipa_ua"
echo "vddd_ua = $&idd_ua"
echo "vbat_ua = $&ibat_ua"
.endc
.end
