* A core of behavioural sources for the switch-table decks, a test input. M1 carries 2 Vgate VX and
* M2 3 (VG2 - VX)(VD - VX), and IN inverts into gate.
.subckt pa_core IN D VG2 X NISO VBAT VDDD VSS
b1 X VSS i=2*v(gate,VSS)*v(X,VSS)
b2 D X i=3*v(VG2,X)*v(D,X)
binverter VDDD gate i=v(VDDD,IN)/1k
rinverter gate VSS 1k
.ends pa_core
