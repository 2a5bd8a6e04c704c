belpae model, capacitances of the open switch
.include "{{header}}"
.include "{{cells}}"
.option method=gear reltol=1e-4

vvddd vddd 0 {vdd}
vvbat vbat 0 {vbat}
vvg2 vg2 0 {{vg2}}

* X driven at its settled level, where M2 is just open, with D held at 3 V
xx vddd d_x vg2 x_x vbat vbat vddd 0 pa_core
vd_x d_x 0 3
vx_x x_x 0 dc {{x_max}} ac 1
xwell_x x_x vbat 0 isolbox l={{well_l}} w={{well_w}}

* D driven across its swing, X held at the lower of D and its settled level
xd_0p00 vddd d_0p00 vg2 x_0p00 vbat vbat vddd 0 pa_core
vd_0p00 d_0p00 0 dc 0 ac 1
vx_0p00 x_0p00 0 {min(0, {{x_max}})}
xd_0p20 vddd d_0p20 vg2 x_0p20 vbat vbat vddd 0 pa_core
vd_0p20 d_0p20 0 dc 0.2 ac 1
vx_0p20 x_0p20 0 {min(0.2, {{x_max}})}
xd_0p40 vddd d_0p40 vg2 x_0p40 vbat vbat vddd 0 pa_core
vd_0p40 d_0p40 0 dc 0.4 ac 1
vx_0p40 x_0p40 0 {min(0.4, {{x_max}})}
xd_0p60 vddd d_0p60 vg2 x_0p60 vbat vbat vddd 0 pa_core
vd_0p60 d_0p60 0 dc 0.6 ac 1
vx_0p60 x_0p60 0 {min(0.6, {{x_max}})}
xd_0p80 vddd d_0p80 vg2 x_0p80 vbat vbat vddd 0 pa_core
vd_0p80 d_0p80 0 dc 0.8 ac 1
vx_0p80 x_0p80 0 {min(0.8, {{x_max}})}
xd_1p00 vddd d_1p00 vg2 x_1p00 vbat vbat vddd 0 pa_core
vd_1p00 d_1p00 0 dc 1 ac 1
vx_1p00 x_1p00 0 {min(1, {{x_max}})}
xd_1p20 vddd d_1p20 vg2 x_1p20 vbat vbat vddd 0 pa_core
vd_1p20 d_1p20 0 dc 1.2 ac 1
vx_1p20 x_1p20 0 {min(1.2, {{x_max}})}
xd_1p40 vddd d_1p40 vg2 x_1p40 vbat vbat vddd 0 pa_core
vd_1p40 d_1p40 0 dc 1.4 ac 1
vx_1p40 x_1p40 0 {min(1.4, {{x_max}})}
xd_1p60 vddd d_1p60 vg2 x_1p60 vbat vbat vddd 0 pa_core
vd_1p60 d_1p60 0 dc 1.6 ac 1
vx_1p60 x_1p60 0 {min(1.6, {{x_max}})}
xd_1p80 vddd d_1p80 vg2 x_1p80 vbat vbat vddd 0 pa_core
vd_1p80 d_1p80 0 dc 1.8 ac 1
vx_1p80 x_1p80 0 {min(1.8, {{x_max}})}
xd_2p00 vddd d_2p00 vg2 x_2p00 vbat vbat vddd 0 pa_core
vd_2p00 d_2p00 0 dc 2 ac 1
vx_2p00 x_2p00 0 {min(2, {{x_max}})}
xd_2p20 vddd d_2p20 vg2 x_2p20 vbat vbat vddd 0 pa_core
vd_2p20 d_2p20 0 dc 2.2 ac 1
vx_2p20 x_2p20 0 {min(2.2, {{x_max}})}
xd_2p40 vddd d_2p40 vg2 x_2p40 vbat vbat vddd 0 pa_core
vd_2p40 d_2p40 0 dc 2.4 ac 1
vx_2p40 x_2p40 0 {min(2.4, {{x_max}})}
xd_2p60 vddd d_2p60 vg2 x_2p60 vbat vbat vddd 0 pa_core
vd_2p60 d_2p60 0 dc 2.6 ac 1
vx_2p60 x_2p60 0 {min(2.6, {{x_max}})}
xd_2p80 vddd d_2p80 vg2 x_2p80 vbat vbat vddd 0 pa_core
vd_2p80 d_2p80 0 dc 2.8 ac 1
vx_2p80 x_2p80 0 {min(2.8, {{x_max}})}
xd_3p00 vddd d_3p00 vg2 x_3p00 vbat vbat vddd 0 pa_core
vd_3p00 d_3p00 0 dc 3 ac 1
vx_3p00 x_3p00 0 {min(3, {{x_max}})}
xd_3p20 vddd d_3p20 vg2 x_3p20 vbat vbat vddd 0 pa_core
vd_3p20 d_3p20 0 dc 3.2 ac 1
vx_3p20 x_3p20 0 {min(3.2, {{x_max}})}
xd_3p40 vddd d_3p40 vg2 x_3p40 vbat vbat vddd 0 pa_core
vd_3p40 d_3p40 0 dc 3.4 ac 1
vx_3p40 x_3p40 0 {min(3.4, {{x_max}})}
xd_3p60 vddd d_3p60 vg2 x_3p60 vbat vbat vddd 0 pa_core
vd_3p60 d_3p60 0 dc 3.6 ac 1
vx_3p60 x_3p60 0 {min(3.6, {{x_max}})}

.control
ac lin 1 {{frequency}} {{frequency}}
let omega = 2 * pi * {{frequency}}
let cx = -imag(i(vx_x)) / omega * 1e12
let cdx = imag(i(vd_x)) / omega * 1e12
echo "cx_total_pf = $&cx"
echo "cdx_pf = $&cdx"
let cd_0p00 = -imag(i(vd_0p00)) / omega * 1e12
echo "cd_0p00_pf = $&cd_0p00"
let cd_0p20 = -imag(i(vd_0p20)) / omega * 1e12
echo "cd_0p20_pf = $&cd_0p20"
let cd_0p40 = -imag(i(vd_0p40)) / omega * 1e12
echo "cd_0p40_pf = $&cd_0p40"
let cd_0p60 = -imag(i(vd_0p60)) / omega * 1e12
echo "cd_0p60_pf = $&cd_0p60"
let cd_0p80 = -imag(i(vd_0p80)) / omega * 1e12
echo "cd_0p80_pf = $&cd_0p80"
let cd_1p00 = -imag(i(vd_1p00)) / omega * 1e12
echo "cd_1p00_pf = $&cd_1p00"
let cd_1p20 = -imag(i(vd_1p20)) / omega * 1e12
echo "cd_1p20_pf = $&cd_1p20"
let cd_1p40 = -imag(i(vd_1p40)) / omega * 1e12
echo "cd_1p40_pf = $&cd_1p40"
let cd_1p60 = -imag(i(vd_1p60)) / omega * 1e12
echo "cd_1p60_pf = $&cd_1p60"
let cd_1p80 = -imag(i(vd_1p80)) / omega * 1e12
echo "cd_1p80_pf = $&cd_1p80"
let cd_2p00 = -imag(i(vd_2p00)) / omega * 1e12
echo "cd_2p00_pf = $&cd_2p00"
let cd_2p20 = -imag(i(vd_2p20)) / omega * 1e12
echo "cd_2p20_pf = $&cd_2p20"
let cd_2p40 = -imag(i(vd_2p40)) / omega * 1e12
echo "cd_2p40_pf = $&cd_2p40"
let cd_2p60 = -imag(i(vd_2p60)) / omega * 1e12
echo "cd_2p60_pf = $&cd_2p60"
let cd_2p80 = -imag(i(vd_2p80)) / omega * 1e12
echo "cd_2p80_pf = $&cd_2p80"
let cd_3p00 = -imag(i(vd_3p00)) / omega * 1e12
echo "cd_3p00_pf = $&cd_3p00"
let cd_3p20 = -imag(i(vd_3p20)) / omega * 1e12
echo "cd_3p20_pf = $&cd_3p20"
let cd_3p40 = -imag(i(vd_3p40)) / omega * 1e12
echo "cd_3p40_pf = $&cd_3p40"
let cd_3p60 = -imag(i(vd_3p60)) / omega * 1e12
echo "cd_3p60_pf = $&cd_3p60"
.endc
.end
