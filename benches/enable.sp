belpae enable and disable with the carrier on
.include netlist/belpae.spice
* Every floating node starts from its leakage state through 1 Tohm to ground, as idle.sp runs,
* so P and the other nodes that only leakage sets start where they rest after power-up.
.option method=gear reltol=1e-4 rshunt=1e12

* EN edges start on odd multiples of 10 ns (24.5 carrier periods), so carrier_phase
* is the carrier's phase at every edge. 180 deg stresses the lv devices most as EN falls.
.param carrier_phase = 180

* carrier on throughout; EN high from 10 ns to 230 ns and again from 310 ns
* With EN low and the carrier on, every device node at 10 ns lies within 1.2 mV of its value 20 ns
* later at ss_cold and tt, so EN rises at 10 ns. It stays high for 220 ns, 20 ns past the 200 ns in
* which VG2 comes within 5 mV of its settled value at ss, and the run stops 100 ns after EN rises
* again, as the gap benches stop.
* EN rises again while Cb still holds the first burst's charge.
vrf source 0 sin(0 0.6325 2.45e9 0 0 {carrier_phase + 180})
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
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd} 230n {vdd} 230.1n 0 310n 0 310.1n {vdd})
rdrive en_source en 50

* belpae.stressrun adds every device terminal for the stress reader
.save v(rfout) i(vpa) v(xdut.vg2) v(xdut.x) v(xdut.d) v(xdut.xcore.gate) v(xdut.mid)
.control
tran 5p 410n 0 8p
write enable.raw

* turn-on: output amplitude within 1 dB of its level before EN falls
meas tran final_v max v(rfout) from=200n to=230n
let threshold = final_v * 0.8913
meas tran on_at when v(rfout)=$&threshold rise=1 from=10n
let turn_on = (on_at - 10.1e-9) * 1e9
echo "turn_on_ns = $&turn_on"

* disable: feed current and VG2 fall
meas tran feed_min min i(vpa) from=230n to=310n
let feed_peak_ma = -feed_min * 1e3
echo "feed_peak_after_disable_ma = $&feed_peak_ma"
meas tran vg2_low when v(xdut.vg2)=0.3 fall=1 from=230n
let vg2_fall = (vg2_low - 230.1e-9) * 1e9
echo "vg2_fall_ns = $&vg2_fall"

* peaks of X and of D less X; X's floor under M1's gate
meas tran x_peak_v max v(xdut.x)
let drain_to_x = v(xdut.d) - v(xdut.x)
meas tran drain_to_x_peak_v max drain_to_x
meas tran x_floor_v min v(xdut.x)
let gate_to_x = v(xdut.xcore.gate) - v(xdut.x)
meas tran gate_to_x_peak_v max gate_to_x

* Cb's charge as EN rises again
meas tran cb_at_rise_v find v(xdut.mid) at=310n
.endc
.end
