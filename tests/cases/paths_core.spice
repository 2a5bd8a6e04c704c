* pa_core, extracted by Magic
.subckt pa_core IN D VG2 X NISO VBAT VDDD VSS
X0 D VG2 X X sg13_hv_nmos l=0.45u w=5u
X1 D VG2 X X sg13_hv_nmos l=0.45u w=5u
X2 VSS gate X VSS sg13_lv_nmos l=0.13u w=5u
X3 X gate VSS VSS sg13_lv_nmos l=0.13u w=5u
X4 VDDD IN gate VDDD sg13_lv_pmos l=0.13u w=5u
X5 gate IN VSS VSS sg13_lv_nmos l=0.13u w=5u
X6 VG2 VSS cap_cmim l=70u w=70u
X7 VDDD VSS cap_cmim l=70u w=70u
X8 NISO VSS cap_cmim l=70u w=70u
X9 NISO VBAT VSS rppd l=1.7u w=1u
Cw0 D X 1e-15
Cw1 X gate 2e-15
.ends pa_core
