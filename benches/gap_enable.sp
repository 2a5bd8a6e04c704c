belpae carrier gaps of 50 ns with EN high, and EN falling inside one
.include netlist/belpae.spice
.option method=gear reltol=1e-4

* 0 dBm available from 50 ohm, as in pa.sp, switched by gate (0 or 1, 20 ps edges). The
* operating point is the idle guard's hold, so the first burst is the first carrier after
* power-up. Bursts of 200 ns bring VG2 within 5 mV of its settled value at ss before each gap.
* EN falls 3 ns into the second gap, while the guard acts; the carrier returns with EN low, and
* EN rises 100 ns later with the carrier on.
*   burst 1   10 to 210 ns   gap 50 ns, stopping at 180 deg
*   burst 2  260 to 460.1 ns   gap 50 ns, stopping at 88 deg, EN low 463 to 610 ns
*   burst 3  510 to 710 ns   (EN rises at 610 ns with the carrier on)
vgate gate 0 pwl(0 0 10n 0 10.02n 1 210n 1 210.02n 0 260n 0 260.02n 1
+ 460.1n 1 460.12n 0 510n 0 510.02n 1)
bsource source 0 v = 0.6325 * sin(2 * 3.14159265358979 * 2.45e9 * time) * v(gate)
rsource source rfin 50

xdut rfin rfout en vddpa_pin vddd_pin vbat_pin 0 belpae
rload rfout 0 50

vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vbat vbat 0 {vbat}
ven en_source 0 pwl(0 {vdd} 463n {vdd} 463.1n 0 610n 0 610.1n {vdd})
rdrive en_source en 50

* supply impedance of the datasheet
rpa_supply vddpa vddpa_wire 0.1
lpa_supply vddpa_wire vddpa_pin 1n
rdd_supply vddd vddd_wire 0.1
ldd_supply vddd_wire vddd_pin 1n
rbat_supply vbat vbat_wire 0.1
lbat_supply vbat_wire vbat_pin 1n

* belpae.stressrun adds every device terminal for the stress reader
.save v(rfout) v(xdut.mid) v(xdut.x) v(xdut.vg2)
.control
tran 5p 710n 0 8p
write gap_enable.raw

* Cb as the carrier returns, or as EN rises, and X's peak over the 60 ns that follow
meas tran cb_at_50ns_v find v(xdut.mid) at=260n
meas tran cb_at_en_rise_v find v(xdut.mid) at=610n
meas tran x_after_50ns_v max v(xdut.x) from=260n to=320n
meas tran x_after_en_rise_v max v(xdut.x) from=610n to=670n

* the output's level before the first gap
meas tran final_v max v(rfout) from=181n to=210n
* The first sample within 1 dB of that level. A vector search in place of meas when, so
* that an output that never returns prints a time past the run, not an error.
let threshold = final_v * 0.8913
let returned = (time ge 610e-9) and (v(rfout) ge threshold)
let back_at = vecmin(time + 1 - returned)
let recover_ns = (back_at - 610e-9) * 1e9
echo "recover_ns = $&recover_ns"
.endc
.end
