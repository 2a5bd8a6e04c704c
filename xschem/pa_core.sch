v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Last driver stage: about 1 pF of M1 gate, fed through 0.8 ohm of drawn gate path} 20 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=25.1p ad=22.8p ps=142u pd=129.1u}
T {MP: 120 um, full gate swing and Pout at the slow corners} 140 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 lab=VDDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 lab=gate}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.1p ad=19p ps=119.6u pd=107.6u}
T {MN: 100 um, fast turn-off edge} 140 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l5 lab=gate}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
T {Switch: 1.1 ohm lv plus 1.9 ohm hv, 3 ohm in all at tt} 320 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M2 l=0.45u w=70u ng=14 m=32 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.8p ad=13.3p ps=85.9u pd=75.3u}
T {M2: 2240 um for 1.9 ohm at VG2 1.25 V, body on X in its isolated p-well.
The model puts one fixed gate resistance (35 ohm) on each instance, so the device is
split into 32 gate strips, as drawn, or its channel takes 200 ps to turn on.} 440 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 lab=D}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=VG2}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=80u ng=16 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.7p ad=15.2p ps=96.7u pd=86.1u}
T {M1: 640 um in 8 gate strips for 1.1 ohm at 1.2 V, gate about 1 pF} 440 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=gate}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {VG2 decoupling: 51 pF, ten times M2's gate capacitance} 700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CG1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l17 lab=VG2}
C {devices/lab_pin.sym} 700 30 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=CG2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l19 lab=VG2}
C {devices/lab_pin.sym} 760 30 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=CG3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=VG2}
C {devices/lab_pin.sym} 820 30 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=CG4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l23 lab=VG2}
C {devices/lab_pin.sym} 880 30 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 940 0 0 0 {name=CG5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l25 lab=VG2}
C {devices/lab_pin.sym} 940 30 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CG6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l27 lab=VG2}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1060 0 0 0 {name=CG7 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l29 lab=VG2}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l30 lab=VSS}
T {VDDD decap, 44 pF. Three tiles (22 pF) already held Pout within 0.1 dB at tt with 1 nH and 0.1 ohm on VDDD, but the rail rang 32 mV up on the last inverter's PMOS as EN fell (1.398 V at ss_cold, 1.3 V); six tiles give 1.381 V} 700 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CD1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l31 lab=VDDD}
C {devices/lab_pin.sym} 700 230 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 200 0 0 {name=CD2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 170 0 0 {name=l33 lab=VDDD}
C {devices/lab_pin.sym} 760 230 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 200 0 0 {name=CD3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l35 lab=VDDD}
C {devices/lab_pin.sym} 820 230 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 880 200 0 0 {name=CD4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 170 0 0 {name=l39 lab=VDDD}
C {devices/lab_pin.sym} 880 230 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 940 200 0 0 {name=CD5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l41 lab=VDDD}
C {devices/lab_pin.sym} 940 230 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CD6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l43 lab=VDDD}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l44 lab=VSS}
T {VBAT decap at the well, two tiles: returns the isolated well's carrier-rate current, which rang the 1 nH of VBAT's supply and reached the bias cell} 700 280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=CN1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 0 {name=l37 lab=NISO}
C {devices/lab_pin.sym} 700 430 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 400 0 0 {name=CN2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 370 0 0 {name=l45 lab=NISO}
C {devices/lab_pin.sym} 760 430 0 0 {name=l46 lab=VSS}
T {NISO fed from VBAT through RN, 510 ohm, so that CN1 and CN2 return the well's carrier current
inside the core. RN with the two tiles settles in 7.5 ns, well inside VG2's rise.} 700 460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 880 400 0 0 {name=RN w=1.0e-6 l=1.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 370 0 0 {name=l47 lab=VBAT}
C {devices/lab_pin.sym} 880 430 0 0 {name=l48 lab=NISO}
C {devices/ipin.sym} 1300 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 1300 -160 0 0 {name=p2 lab=D}
C {devices/iopin.sym} 1300 -120 0 0 {name=p3 lab=VG2}
C {devices/iopin.sym} 1300 -80 0 0 {name=p4 lab=X}
C {devices/iopin.sym} 1300 -40 0 0 {name=p5 lab=NISO}
C {devices/iopin.sym} 1300 -20 0 0 {name=p8 lab=VBAT}
C {devices/iopin.sym} 1300 0 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} 1300 40 0 0 {name=p7 lab=VSS}
