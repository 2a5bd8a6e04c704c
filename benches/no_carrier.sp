belpae enable and disable with no carrier
.include netlist/belpae.spice
* Every floating node starts from its leakage state through 1 Tohm to ground, as enable.sp does.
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

* EN high from 10 to 130 ns, past the guard's wait, and again from 160 ns
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd} 130n {vdd} 130.1n 0 160n 0 160.1n {vdd})
rdrive en_source en 50

* belpae.stressrun adds every device terminal for the stress reader
.save v(xdut.holdb) v(xdut.carrier) v(xdut.vg2) v(xdut.x) v(xdut.mid)
.control
tran 10p 300n 0 20p
write no_carrier.raw

* the guard's hold and what it guards
meas tran holdb_max_v max v(xdut.holdb)
meas tran carrier_max_v max v(xdut.carrier)
meas tran vg2_max_v max v(xdut.vg2)
meas tran x_max_v max v(xdut.x)
.endc
.end
