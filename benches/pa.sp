belpae steady state at 2.45 GHz
.include netlist/belpae.spice
.option method=gear reltol=1e-4

* 0 dBm available from 50 ohm
vrf source 0 sin(0 0.6325 2.45e9)
rsource source rfin 50

xdut rfin rfout en vddpa vddd vbat 0 belpae
rload rfout 0 50

vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vbat vbat 0 {vbat}
ven en 0 {vdd}

.save v(rfout) i(vpa) i(vdd) i(vbat) v(vddpa) v(vddd) v(vbat) v(xdut.d) v(xdut.x) v(xdut.vg2)
.control
tran 2p 60n 0 4p
write pa.raw v(rfout) i(vpa) i(vdd) i(vbat) v(vddpa) v(vddd) v(vbat)
meas tran d_peak_v max v(xdut.d) from=50n to=60n
meas tran x_peak_v max v(xdut.x) from=50n to=60n
meas tran vg2_v avg v(xdut.vg2) from=50n to=60n
.endc
.end
