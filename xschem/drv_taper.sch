v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=HOLD}
T {FIRST STAGE} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=N1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {M1: 5/3 of M2 as in rf_input, so the trip point tracks its rest point} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=N1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {M2: small, sees the slow sine} 60 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 0 370 0 0 {name=l9 lab=N1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l10 lab=VSS}
T {C1: wire estimate, first stage output} 40 380 0 0 0.2 0.2 {}
T {SECOND STAGE} 600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.32p ad=2.66p ps=29.52u pd=14.76u}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=VDDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=N1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 lab=N2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l14 lab=VDDD}
T {M3: 2.4 times, strong pull-up} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 620 170 0 1 {name=l15 lab=N2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l16 lab=N1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l18 lab=VSS}
T {M4: weak pull-down sets M1's duty} 660 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 400 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 600 370 0 0 {name=l19 lab=N2}
C {devices/lab_pin.sym} 600 430 0 0 {name=l20 lab=VSS}
T {C2: wire estimate, second stage output} 640 380 0 0 0.2 0.2 {}
T {THIRD STAGE} 1200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.45p ad=8.36p ps=58.8u pd=47.04u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=VDDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=N2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDDD}
T {M5: 3.8 times, fast rise for M1's turn-off} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M6 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.98p ad=5.32p ps=44.28u pd=29.52u}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l26 lab=N2}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l28 lab=VSS}
T {M6: 3.8 times} 1260 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 400 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l30 lab=VSS}
T {C3: wire estimate, route to the last inverter} 1240 380 0 0 0.2 0.2 {}
T {BLOCK: HOLD high pulls N2 low, so OUT stays high and M1 open, whatever the carrier does} -400 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNK l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.7p ad=3.8p ps=31.6u pd=21.1u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l31 lab=N2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l32 lab=HOLD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l34 lab=VSS}
T {MNK: 20 um against M3's 14 um, N2 below 0.2 V with the carrier on; beside the carrier path, not in series, since 12 um in series under M2 cost 1 dB and 4 points of PAE at ss} 60 580 0 0 0.2 0.2 {}
