v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {INPUT STAGE} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=GATE}
T {C1: about 127 fF, large against the gate, so most of the source swing reaches it} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R1 w=0.5e-6 l=8.35e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 0 230 0 0 {name=l4 lab=GATE}
T {R1: about 25 kohm, so Rf (C1 + Cin) stays near 4 ns} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R3 w=0.5e-6 l=76e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l5 lab=RAIL}
C {devices/lab_pin.sym} 0 630 0 0 {name=l6 lab=GATE}
T {R3: about 225 kohm, pulls the gate up so OUT rests below the taper trip point} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=RAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=GATE}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 420 0 0 1 {name=l10 lab=RAIL}
T {M1: 10 um against M2's 6 um, trip point below the taper's} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.02p ps=13.36u pd=6.68u}
C {devices/lab_pin.sym} 420 170 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 380 200 0 0 {name=l12 lab=GATE}
C {devices/lab_pin.sym} 420 230 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l14 lab=VSS}
T {M2: drives the taper's 12 fF} 460 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 0 370 0 0 {name=l15 lab=GATE}
C {devices/lab_pin.sym} 0 430 0 0 {name=l16 lab=VSS}
T {C2: wire estimate, gate net} 40 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 400 0 0 {name=C3 m=1 value=10f}
C {devices/lab_pin.sym} 400 370 0 0 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 400 430 0 0 {name=l18 lab=VSS}
T {C3: wire estimate, route to the taper} 440 380 0 0 0.2 0.2 {}
T {SWITCHED RAIL} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=0.18u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l19 lab=VDDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=HEADER}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l21 lab=RAIL}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l22 lab=VDDD}
T {M3: header, 50 mV drop at the carrier's current} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C4 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l23 lab=RAIL}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l24 lab=VSS}
T {C4: 0.40 pF rail decoupling} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=R2 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l25 lab=ENB}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l26 lab=HEADER}
T {R2: 150 kohm, with C5 the rail rises over 15 ns} 1440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C5 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l27 lab=HEADER}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l28 lab=VSS}
T {C5: 100 fF} 1440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l29 lab=VDDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l31 lab=HEADER}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l32 lab=VDDD}
T {M4: opens the header at once on disable} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l33 lab=VDDD}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l35 lab=RAIL}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l36 lab=VSS}
T {M6: lifts the rail to a threshold below EN at once} 2260 -20 0 0 0.2 0.2 {}
T {DISABLE CLAMP} 1800 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l38 lab=HEADER}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l40 lab=VSS}
T {M5: holds OUT low until the rail is up; its gate follows HEADER, so M3 turns on before M5 lets go} 1860 240 0 0 0.2 0.2 {}
