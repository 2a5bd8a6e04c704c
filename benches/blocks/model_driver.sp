belpae model, gate of M1 from the driver chain
.include "{{header}}"
.include "{{cells}}"
.option method=gear reltol=1e-4

* D and X are held at 0 V. What the gate pushes into X flows on into the held source's plus terminal.

vrf source 0 sin(0 0.6325 {{frequency}})
rsource source rfin 50
xinput rfin carrier en enb vddd 0 rf_input
xtaper carrier drive vddd 0 0 drv_taper
* the idle guard loads the carrier; its outputs and its discharge go to nodes of their own
xguard carrier 0 0 guard_x guard_holdb guard_hold en enb vddd 0 idle_guard
xcore drive d vg2 x vbat vddd 0 pa_core
xwell x vbat 0 isolbox l={{well_l}} w={{well_w}}
xtank x 0 mid x_tank
vdrain d 0 0
vxhold x 0 0
ven en 0 {vdd}
venb enb 0 0
vvddd vddd 0 {vdd}
vvbat vbat 0 {vbat}
vvg2 vg2 0 {{vg2}}

.control
set wr_singlescale
tran 1p {{stop}} 0 1p
wrdata gate.txt v(xcore.gate) i(vxhold)
.endc
.end
