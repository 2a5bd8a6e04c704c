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

* settled start, as in pa.sp, for each of the three runs
.ic v(xdut.xguard.q)={vdd} v(xdut.xguard.runb)=0

* VG2 held at its operating point through 1 ohm that grows e-fold every 2 ns
chold vg2_hold 0 1u
bhold xdut.vg2 vg2_hold i = (v(xdut.vg2) - v(vg2_hold)) * exp(-time / 2n)

.save v(rfout)
.control
* Each run's figures come from its last 20 cycles, from 42 ns at 2.40 GHz, long after the carrier's
* start and the hold's fade.
tran 2p 50n 0 4p
write band_2p40.raw v(rfout)
alterparam frequency=2.44e9
reset
tran 2p 50n 0 4p
write band_2p44.raw v(rfout)
alterparam frequency=2.48e9
reset
tran 2p 50n 0 4p
write band_2p48.raw v(rfout)
.endc
.end
