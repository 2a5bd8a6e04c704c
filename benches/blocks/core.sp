pa_core switch and capacitances
.param vg2=1.25
* drawn well, as make layout prints it
.param well_l=50.67u well_w=54.09u
.option method=gear reltol=1e-4

* switch closed: Ron of M1 plus M2
xon in_on d_on vg2 x_on niso niso vddd 0 pa_core
vin_on in_on 0 0
vd_on d_on 0 0.05

* switch open: capacitance at D at 0 V and 3 V, and at X
xd0 vddd d0 vg2 x_d0 niso niso vddd 0 pa_core
vd0 d0 0 dc 0 ac 1
xd3 vddd d3 vg2 x_d3 niso niso vddd 0 pa_core
vd3 d3 0 dc 3 ac 1
xx vddd d_x vg2 xx niso niso vddd 0 pa_core
vdx d_x 0 dc 3
vxx xx 0 dc 1.0 ac 1

* M2's isolated well, as at the top level
xwell_on x_on niso 0 isolbox l={well_l} w={well_w}
xwell_d0 x_d0 niso 0 isolbox l={well_l} w={well_w}
xwell_d3 x_d3 niso 0 isolbox l={well_l} w={well_w}
xwell_x xx niso 0 isolbox l={well_l} w={well_w}

vvddd vddd 0 {vdd}
vvg2 vg2 0 {vg2}
vniso niso 0 {vbat}

.control
op
let ron = 0.05 / (-i(vd_on))
echo "ron_ohm = $&ron"
ac lin 1 2.45e9 2.45e9
let omega = 2 * pi * 2.45e9
let cd0 = -imag(i(vd0)) / omega * 1e12
let cd3 = -imag(i(vd3)) / omega * 1e12
let cx = -imag(i(vxx)) / omega * 1e12
echo "cd0_pf = $&cd0"
echo "cd3_pf = $&cd3"
echo "cx_pf = $&cx"
.endc
.end
