belpae model, switch tables
.include "{{header}}"
.include "{{cells}}"
{{probe}}
.option method=gear reltol=1e-4

* M1's gate is a port of the probe core, so that the sweep sets it directly. The last inverter, its
* input at VDDD, holds it low against the source. D is tied to X, so M2 carries nothing in M1's sweep.

vvddd vddd 0 {vdd}
vvbat vbat 0 {vbat}
vvg2 vg2 0 {{vg2}}

* M1 against its gate and X
xm1 vddd x_m1 vg2 x_m1 vbat vbat vddd 0 gate_m1 pa_core_probe
vx_m1 x_m1 0 0
vgate_m1 gate_m1 0 0

* M2 against X and D less X, M1 open
xm2 vddd d_m2 vg2 x_m2 vbat vbat vddd 0 pa_core
vx_m2 x_m2 0 0
vds_m2 d_m2 x_m2 0

.control
set wr_singlescale
dc vx_m1 {{x_low}} {{x_high}} {{x_step}} vgate_m1 0 {{vdd}} {{gate_step}}
let i1 = -i(vx_m1)
wrdata m1_table.txt v(gate_m1) v(x_m1) i1
dc vds_m2 {{ds_low}} {{ds_high}} {{ds_step}} vx_m2 {{x_low}} {{x_high}} {{x_step}}
let i2 = -i(vds_m2)
wrdata m2_table.txt v(x_m2) v(d_m2) i2
.endc
.end
