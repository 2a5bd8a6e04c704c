driver chain from a 0 dBm carrier to the switch gate

* SUPPLIES
vddi vddi 0 {vdd}
vddd vddd 0 {vdd}
vddl vddl 0 {vdd}
.csparam supply = {vdd}

* CARRIER
* The amplitude starts at zero for the resting run and is raised before the carrier run.
vrf source 0 dc 0 sin(0 0 2.45g)
rsource source rfin 50

* ENABLE
* EN and ENB come from the bias cell's buffers in the VDDD domain, modelled as 1 kohm outputs.
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd} 80n {vdd} 80.1n 0)
venb enb_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 80n 0 80.1n {vdd})
ren en_drive en 1k
renb enb_drive enb 1k

* DRIVER
xrf rfin rfout en enb vddi 0 rf_input
* The offset source is 0 V except in the trip point sweep.
voffset dinn rfout dc 0
xdrv dinn dout vddd 0 0 drv_taper

* LAST INVERTER AND SWITCH GATE
* pa_core as drawn, so that the taper drives its last inverter and that inverter M1's gate. D is
* held at 0 V and VG2 near its running level, as in the model's driver run.
xcore dout d vg2 x vbat vbat vddl 0 pa_core
xwell x vbat 0 isolbox l=50.67u w=54.09u
vd d 0 0
vvg2 vg2 0 1.3
vvbat vbat 0 {vbat}

.option method=gear reltol=1e-4

.control
set num_threads=1
let period = 1/2.45e9
let vhalf = supply/2
save v(rfin) v(rfout) v(dinn) v(dout) v(xcore.gate) v(en) v(enb) v(vddd) v(vddi) i(vddi) i(vddd) i(vddl) v(xrf.gate) v(xrf.rail) v(xrf.header) v(xdrv.n1) v(xdrv.n2)

* RESTING RUN, NO CARRIER
tran 10p 78n
meas tran i_off_input find i(vddi) at=1.5n
meas tran i_off_driver find i(vddd) at=1.5n
meas tran i_off_load find i(vddl) at=1.5n
meas tran rest_v find v(rfout) at=76n
meas tran rest_out_v find v(dout) at=76n
meas tran rest_out_min_v min v(dout) from=2n to=78n
meas tran rest_input_max_v max v(rfout) from=2n to=78n
meas tran i_rest find i(vddi) at=76n
meas tran i_rest_taper find i(vddd) at=76n
let settle_error = abs(v(rfout) - rest_v)
meas tran t_settle when settle_error=0.005 cross=last
let driver_off_current_na = -1e9 * (i_off_input + i_off_driver)
let load_off_current_na = -1e9 * i_off_load
let rest_current_ua = -1e6 * (i_rest + i_rest_taper)
let rest_input_current_ua = -1e6 * i_rest
let settle_ns = 1e9 * (t_settle - 2.1e-9)
echo "driver_off_current_na = $&driver_off_current_na"
echo "load_off_current_na = $&load_off_current_na"
echo "rest_input_v = $&rest_v"
echo "rest_out_v = $&rest_out_v"
echo "rest_out_min_v = $&rest_out_min_v"
echo "rest_input_max_v = $&rest_input_max_v"
echo "rest_current_ua = $&rest_current_ua"
echo "rest_input_current_ua = $&rest_input_current_ua"
echo "settle_ns = $&settle_ns"

* CARRIER RUN
alter @vrf[sin] = [ 0 0.632 2.45e9 ]
tran 1p 90n

* edges and duty at the taper output
meas tran t10 when v(dout)=0.1*supply rise=1 td=70n
meas tran t90 when v(dout)=0.9*supply rise=1 td=$&t10
meas tran t90f when v(dout)=0.9*supply fall=1 td=70n
meas tran t10f when v(dout)=0.1*supply fall=1 td=$&t90f
let rise_ps = 1e12 * (t90 - t10)
let fall_ps = 1e12 * (t10f - t90f)
meas tran t_up when v(dout)=vhalf rise=1 td=70n
meas tran t_down when v(dout)=vhalf fall=5 td=$&t_up
meas tran t_up5 when v(dout)=vhalf rise=6 td=$&t_up
let duty_pct = 100 * (t_down - t_up - 4 * period) / period
meas tran g_up when v(xcore.gate)=vhalf rise=1 td=70n
meas tran g_down when v(xcore.gate)=vhalf fall=5 td=$&g_up
let gate_duty_pct = 100 * (g_down - g_up - 4 * period) / period

* supply current over ten carrier cycles
meas tran i_input avg i(vddi) from=70n to=74.0816n
meas tran i_driver avg i(vddd) from=70n to=74.0816n
meas tran i_load avg i(vddl) from=70n to=74.0816n
let input_current_ma = -1e3 * i_input
let taper_current_ma = -1e3 * i_driver
let driver_current_ma = input_current_ma + taper_current_ma
let load_current_ma = -1e3 * i_load
let vddd_power_mw = supply * (driver_current_ma + load_current_ma)

* largest lv terminal pair of the input stage over both edges
let pair_gate_rail = vecmax(abs(v(xrf.gate) - v(xrf.rail)))
let pair_gate_out = vecmax(abs(v(xrf.gate) - v(rfout)))
let pair_out_rail = vecmax(abs(v(rfout) - v(xrf.rail)))
let pair_gate_vss = vecmax(abs(v(xrf.gate)))
let pair_out_vss = vecmax(abs(v(rfout)))
let pair_header_vddd = vecmax(abs(v(xrf.header) - v(vddi)))
let pair_rail_vddd = vecmax(abs(v(xrf.rail) - v(vddi)))
let pair_header_rail = vecmax(abs(v(xrf.header) - v(xrf.rail)))
let pair_en_vddd = vecmax(abs(v(en) - v(vddi)))
let pair_en_header = vecmax(abs(v(en) - v(xrf.header)))
let pair_enb_vss = vecmax(abs(v(enb)))
let pair_enb_out = vecmax(abs(v(enb) - v(rfout)))
let pair_en_rail = vecmax(abs(v(en) - v(xrf.rail)))
compose pairs values pair_gate_rail pair_gate_out pair_out_rail pair_gate_vss pair_out_vss pair_header_vddd pair_rail_vddd pair_header_rail pair_en_vddd pair_en_header pair_enb_vss pair_enb_out pair_en_rail
let input_lv_max_v = vecmax(pairs)
print pairs[0] pairs[1] pairs[2] pairs[3] pairs[4] pairs[5] pairs[6] pairs[7] pairs[8] pairs[9] pairs[10] pairs[11] pairs[12]

* same for the taper
let taper_in_vss = vecmax(abs(v(dinn)))
let taper_in_vddd = vecmax(abs(v(dinn) - v(vddd)))
let taper_first_vss = vecmax(abs(v(xdrv.n1)))
let taper_first_vddd = vecmax(abs(v(xdrv.n1) - v(vddd)))
let taper_second_vss = vecmax(abs(v(xdrv.n2)))
let taper_second_vddd = vecmax(abs(v(xdrv.n2) - v(vddd)))
let taper_out_vss = vecmax(abs(v(dout)))
let taper_out_vddd = vecmax(abs(v(dout) - v(vddd)))
let taper_first_pair = vecmax(abs(v(dinn) - v(xdrv.n1)))
let taper_second_pair = vecmax(abs(v(xdrv.n1) - v(xdrv.n2)))
let taper_third_pair = vecmax(abs(v(xdrv.n2) - v(dout)))
compose taper_pairs values taper_in_vss taper_in_vddd taper_first_vss taper_first_vddd taper_second_vss taper_second_vddd taper_out_vss taper_out_vddd taper_first_pair taper_second_pair taper_third_pair
let taper_lv_max_v = vecmax(taper_pairs)
print taper_pairs[0] taper_pairs[1] taper_pairs[2] taper_pairs[3] taper_pairs[4] taper_pairs[5] taper_pairs[6] taper_pairs[7] taper_pairs[8] taper_pairs[9] taper_pairs[10]

echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "gate_duty_pct = $&gate_duty_pct"
echo "input_current_ma = $&input_current_ma"
echo "taper_current_ma = $&taper_current_ma"
echo "driver_current_ma = $&driver_current_ma"
echo "load_current_ma = $&load_current_ma"
echo "vddd_power_mw = $&vddd_power_mw"
echo "input_lv_max_v = $&input_lv_max_v"
echo "taper_lv_max_v = $&taper_lv_max_v"

* TRIP POINT SWEEP
* The offset source moves the taper's input away from the resting output while the input stage
* stays self-biased, so the crossing is the first stage's trip point less the resting output.
alter @vrf[sin] = [ 0 0 2.45e9 ]
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
alter @venb[pwl] = [ 0 0 1 0 ]
dc voffset -0.2 0.5 1m
meas dc trip_margin_v when v(xdrv.n1)=v(dinn)
echo "trip_margin_v = $&trip_margin_v"
.endc

.end
