belpae model, static block runs
.include "{{header}}"
.include "{{cells}}"
.option method=gear reltol=1e-4

* Gate of M1 low in every run but the closed ones; the core's IN drives its last inverter.

* bias sets VG2 for every core
xbias en enb vg2 vddd vbat 0 vddd bias
ven en 0 {vdd}
venb enb 0 0
vvddd vddd 0 {vdd}
vvbat vbat 0 {vbat}

* switch closed
xclosed 0 d_closed vg2 x_closed vbat vbat vddd 0 pa_core
vd_closed d_closed 0 0.05
xwell_closed x_closed vbat 0 isolbox l={{well_l}} w={{well_w}}

* switch open, X left to settle below VG2
xopen vddd d_open vg2 x_open vbat vbat vddd 0 pa_core
vd_open d_open 0 3
xwell_open x_open vbat 0 isolbox l={{well_l}} w={{well_w}}

* each MIM of the match and the tank alone, from its size in the netlists
xcp c_cp 0 cap_cmim w={{cp_w}} l={{cp_l}} m={{cp_m}}
vcp c_cp 0 dc 0 ac 1
xcs c_cs 0 cap_cmim w={{cs_w}} l={{cs_l}} m={{cs_m}}
vcs c_cs 0 dc 0 ac 1
xct c_ct 0 cap_cmim w={{ct_w}} l={{ct_l}} m={{ct_m}}
vct c_ct 0 dc 0 ac 1
xch c_ch 0 cap_cmim w={{ch_w}} l={{ch_l}} m={{ch_m}}
vch c_ch 0 dc 0 ac 1
xcb c_cb 0 cap_cmim w={{cb_w}} l={{cb_l}} m={{cb_m}}
vcb c_cb 0 dc 0 ac 1
.control
op
let vg2 = v(vg2)
let x_max = v(x_open)
echo "vg2_v = $&vg2"
echo "x_max_v = $&x_max"
let current = -i(vd_closed)
let r1 = v(x_closed) / current
let r2 = (0.05 - v(x_closed)) / current
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"
ac lin 1 {{frequency}} {{frequency}}
let cp = -imag(i(vcp)) / (2 * pi * {{frequency}}) * 1e12
echo "cp_pf = $&cp"
let cs = -imag(i(vcs)) / (2 * pi * {{frequency}}) * 1e12
echo "cs_pf = $&cs"
let ct = -imag(i(vct)) / (2 * pi * {{frequency}}) * 1e12
echo "ct_pf = $&ct"
let ch = -imag(i(vch)) / (2 * pi * {{frequency}}) * 1e12
echo "ch_pf = $&ch"
let cb = -imag(i(vcb)) / (2 * pi * {{frequency}}) * 1e12
echo "cb_pf = $&cb"
.endc
.end
