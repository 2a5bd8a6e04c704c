* Cells of behavioural sources and plain elements for every deck of the model's block runs, a test input.
* M1 carries 2 Vgate VX and M2 3 max(VG2 - X - 0.2, 0) (D - X). D holds 1 pF (1 + 0.2 VD) to VSS and
* 0.4 pF to X, X holds 3 pF, and M1's gate 0.5 pF to X. IN inverts into the gate through 1 mohm.
.subckt pa_core IN D VG2 X NISO VDDD VSS
b1 X VSS i=2*v(gate,VSS)*v(X,VSS)
b2 D X i=3*max(v(VG2,X)-0.2,0)*v(D,X)
rleak X VSS 100k
cd D VSS q='1p*(v(D,VSS) + 0.1*v(D,VSS)*v(D,VSS))'
cdx D X 0.4p
cx X VSS 3p
cgate gate X 0.5p
binverter VDDD gate i=v(VDDD,IN)/1m
rinverter gate VSS 1m
.ends pa_core

* VG2 at 0.4 VBAT
.subckt bias EN ENB VG2 VDDD VBAT VSS HOLDB
rtop VBAT VG2 3k
rbottom VG2 VSS 2k
.ends bias

* carrier of 0 to VDDD, from the sign of IN
.subckt rf_input IN OUT EN ENB VDDD VSS
bout OUT VSS v=0.5*v(VDDD,VSS)*(1+tanh(10*v(IN,VSS)))
.ends rf_input

.subckt drv_taper IN OUT VDDD VSS HOLD
bout OUT VSS v=v(IN,VSS)
.ends drv_taper

.subckt idle_guard CARRIER CB VG2 X HOLDB HOLD EN ENB VDDD VSS
rholdb HOLDB VSS 1k
rhold HOLD VSS 1k
rx X VSS 1k
.ends idle_guard

.subckt x_tank X VSS mid
rtank X mid 1k
ctank mid VSS 1p
.ends x_tank

* 0.2 fF per um2 of area from X to VBAT
.subckt isolbox X NISO VSS l=1u w=1u
cwell X NISO {2e-4*l*w}
.ends isolbox

* 1.5 fF per um2
.subckt cap_cmim PLUS MINUS w=1u l=1u
c1 PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim
