belpae enabled with no carrier
.include netlist/belpae.spice
* Every node gets 1 Tohm to ground, because with EN low at the start some mismatch
* samples at ss_cold find no operating point otherwise.
.option method=gear reltol=1e-4 rshunt=1e12

* silent 50 ohm source
rsource rfin 0 50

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
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
rdrive en_source en 50

.save i(vpa) i(vdd) v(xdut.drive)
.control
tran 50p 800n 0 1n
meas tran ipa avg i(vpa) from=700n to=800n
meas tran drive_v avg v(xdut.drive) from=700n to=800n
let vddpa_ua = -ipa * 1e6
echo "vddpa_ua = $&vddpa_ua"
.endc
.end
