belpae output power across the band
.include netlist/belpae.spice
.option method=gear reltol=1e-4
.param frequency=2.40e9

vrf source 0 sin(0 0.6325 {frequency})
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
ven en_source 0 {vdd}
rdrive en_source en 50

.save v(rfout)
.control
* The operating point is the idle guard's hold, with VG2 at 0; 100 ns bring VG2 within 10 mV of its
* settled value at tt.
tran 2p 100n 0 4p
write band_2p40.raw v(rfout)
alterparam frequency=2.44e9
reset
tran 2p 100n 0 4p
write band_2p44.raw v(rfout)
alterparam frequency=2.48e9
reset
tran 2p 100n 0 4p
write band_2p48.raw v(rfout)
.endc
.end
