* belpae top level
.subckt belpae RFIN RFOUT EN VDDPA VDDD VBAT VSS
xinput RFIN carrier EN ENB VDDD VSS rf_input
xtaper carrier drive VDDD VSS HOLD drv_taper
xcore drive D VG2 X VBAT VDDD VSS pa_core
xtank X VSS mid x_tank
xbias EN ENB VG2 VDDD VBAT VSS HOLDB bias

* idle guard: no carrier holds M1 open and VG2 at 0, then discharges X and Cb (mid);
* the carrier back with VG2 and Cb low releases the driver and then the bias; after EN rises
* the guard waits until rf_input has settled
xguard carrier mid VG2 X HOLDB HOLD EN ENB VDDD VSS idle_guard
xmatch D RFOUT VDDPA VSS out_match

* M2's isolated p-well on X, its deep n-well on VBAT
* Magic does not extract well junctions, so they stay here, sized from the drawn well.
xwell X VBAT VSS isolbox l=50.67u w=54.09u
.ends
