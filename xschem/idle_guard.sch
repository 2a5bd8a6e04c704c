v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=CARRIER}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=CB}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VG2}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=X}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=HOLDB}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=HOLD}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=EN}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=ENB}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
T {Idle guard: with no carrier for about 1 ns, HOLDB falls, blocks the driver (M1 off), turns VG2 off through the bias and, once VG2 is low, discharges X and Cb. With the carrier back, HOLDB rises only once VG2 is low and Cb is below about 0.5 V.} -400 -600 0 0 0.3 0.3 {}
T {Carrier activity} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=VDDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=CARRIER}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=CN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=VDDD}
T {MPS, MNS: squarer on the carrier, trip point above the taper's so that the carrier's rest level reads idle} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 70 0 1 {name=l12 lab=CN}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 lab=CARRIER}
C {devices/lab_pin.sym} 20 130 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l15 lab=VSS}
T {MNS: 1 um, 4 fF on the carrier; 4 and 1 um with CCN keep the squarer within the carrier's half period at ss, 85 C} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 210 0 1 {name=l16 lab=VDDD}
C {devices/lab_pin.sym} -20 240 0 0 {name=l17 lab=CN}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 lab=Q}
C {devices/lab_pin.sym} 20 240 0 1 {name=l19 lab=VDDD}
T {MPQ: recharges Q to VDDD in each carrier half-cycle} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 380 0 0 {name=RQ w=0.5e-6 l=11e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l20 lab=Q}
C {devices/lab_pin.sym} 0 410 0 0 {name=l21 lab=VSS}
T {RQ: 33 kohm with CQ and the gates, ACT falls 0.5 to 0.8 ns after the last carrier pulse, so that a 1 ns gap trips the guard at ss_cold, where Cb reaches 0.67 V in 1 ns; at 52 kohm it took 1.3 ns} 30 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CQ model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 0 530 0 0 {name=l23 lab=VSS}
T {CQ: 20 fF, Q loses about 25 % in a carrier low phase} 30 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 610 0 1 {name=l24 lab=VDDD}
C {devices/lab_pin.sym} -20 640 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 20 670 0 1 {name=l26 lab=QB}
C {devices/lab_pin.sym} 20 640 0 1 {name=l27 lab=VDDD}
T {MPI1, MNI1, MPI2, MNI2: Q squared to ACT} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 20 710 0 1 {name=l28 lab=QB}
C {devices/lab_pin.sym} -20 740 0 0 {name=l29 lab=Q}
C {devices/lab_pin.sym} 20 770 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 20 740 0 1 {name=l31 lab=VSS}
T {MNI1: minimum} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 850 0 1 {name=l32 lab=VDDD}
C {devices/lab_pin.sym} -20 880 0 0 {name=l33 lab=QB}
C {devices/lab_pin.sym} 20 910 0 1 {name=l34 lab=ACT}
C {devices/lab_pin.sym} 20 880 0 1 {name=l35 lab=VDDD}
T {MPI2: drives the latch} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 20 950 0 1 {name=l36 lab=ACT}
C {devices/lab_pin.sym} -20 980 0 0 {name=l37 lab=QB}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 20 980 0 1 {name=l39 lab=VSS}
T {MNI2: minimum} 60 960 0 0 0.2 0.2 {}
T {Cb and VG2 sense} 900 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l40 lab=CBLO}
C {devices/lab_pin.sym} 880 0 0 0 {name=l41 lab=CB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l220 lab=CBLO}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l221 lab=VG2HI}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l223 lab=VSS}
T {MNX: holds CBLO low while VG2 is up, so that every hold runs the whole sequence of VG2 off, discharge and release. Cb low alone released at once after a short gap at ss_cold, where Cb runs at 0.44 to 0.48 V against a 0.475 V trip. A series device in the latch instead had its middle node kicked 0.2 V below VSS} 1160 -20 0 0 0.2 0.2 {}
T {MNC: long, trips where it sinks RC's 2.5 uA, Cb near 0.5 V, below the 0.7 V that keeps X under 1.4 V at the first opening} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 140 0 0 {name=RC w=0.5e-6 l=80e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 110 0 0 {name=l44 lab=VDDD}
C {devices/lab_pin.sym} 900 170 0 0 {name=l45 lab=CBLO}
T {RC: 240 kohm, CBLO high while Cb and VG2 are low, 5 uA at most} 930 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 280 0 0 {name=MNV l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 250 0 1 {name=l46 lab=VG2LO}
C {devices/lab_pin.sym} 880 280 0 0 {name=l47 lab=VG2}
C {devices/lab_pin.sym} 920 310 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 920 280 0 1 {name=l49 lab=VSS}
T {MNV: hv for VG2 up to 1.46 V; trips below M2's threshold, so that discharging X draws no more than a few mA through M2} 960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 420 0 0 {name=RV w=0.5e-6 l=80e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 390 0 0 {name=l50 lab=VDDD}
C {devices/lab_pin.sym} 900 450 0 0 {name=l51 lab=VG2LO}
T {RV: 240 kohm, 5 uA while VG2 is up} 930 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 560 0 0 {name=MPI3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 530 0 1 {name=l52 lab=VDDD}
C {devices/lab_pin.sym} 880 560 0 0 {name=l53 lab=VG2LO}
C {devices/lab_pin.sym} 920 590 0 1 {name=l54 lab=VG2HI}
C {devices/lab_pin.sym} 920 560 0 1 {name=l55 lab=VDDD}
T {MPI3, MNI3: VG2LO squared; 4 and 2 um, since at 2 and 1 um DSG's falling edge kicked VG2HI below VSS through MPD2 and MPI3 took 1.41 V} 960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MNI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 920 630 0 1 {name=l56 lab=VG2HI}
C {devices/lab_pin.sym} 880 660 0 0 {name=l57 lab=VG2LO}
C {devices/lab_pin.sym} 920 690 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 920 660 0 1 {name=l59 lab=VSS}
T {MNI3: half of MPI3} 960 640 0 0 0.2 0.2 {}
T {Latch: RUNB low = ACT and (CBLO or HOLDB), kept high by MPK} 1800 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l60 lab=RUNB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l61 lab=CBLO}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l62 lab=LA}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l63 lab=VSS}
T {MNB1: carrier back with CBLO high, that is Cb low and VG2 low, sets it} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l64 lab=RUNB}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l65 lab=HOLDB}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l66 lab=LA}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l67 lab=VSS}
T {MNB2: holds it set while the carrier runs and Cb swings} 1860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l68 lab=LA}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l69 lab=ACT}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l71 lab=VSS}
T {MNA: at the bottom, since ACT falls first: LA then follows RUNB up, and no gate edge kicks it below VSS under an open device} 1860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 340 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l72 lab=VDDD}
C {devices/lab_pin.sym} 1780 340 0 0 {name=l73 lab=ACT}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l74 lab=RUNB}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l75 lab=VDDD}
T {MPA: no carrier resets the latch, whatever Cb holds} 1860 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 440 0 0 {name=MPK l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l76 lab=VDDD}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l77 lab=HOLDB}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l78 lab=RUNB}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l79 lab=VDDD}
T {MPK: weak keeper of the held state, loses to MNB1 and MNA; no series pair, whose middle node a gate edge would kick above VDDD} 1860 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 680 0 0 {name=MPR l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l80 lab=VDDD}
C {devices/lab_pin.sym} 1780 680 0 0 {name=l81 lab=RUNB}
C {devices/lab_pin.sym} 1820 710 0 1 {name=l82 lab=HOLDB}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l83 lab=VDDD}
T {MPR, MNR: HOLDB drives the taper's block, the bias's enable gate and 40 fF in all} 1860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MNR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l84 lab=HOLDB}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l85 lab=RUNB}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l87 lab=VSS}
T {MNR: fast hold} 1860 760 0 0 0.2 0.2 {}
T {Discharge of X and Cb} 2700 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l88 lab=VDDD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l89 lab=HOLDB}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l90 lab=LD}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l91 lab=VDDD}
T {MPD1, MPD2, MND1, MND2: DSG = not (HOLDB or VG2HI), discharge only while held and VG2 is low} 2760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 0 {name=MPD2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l92 lab=LD}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l93 lab=VG2HI}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l94 lab=DSG}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l95 lab=VDDD}
T {MPD2: series, 3 um, raises MDX's gate in about 0.4 ns with less of DSG's edge on VG2HI} 2760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MND1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l96 lab=DSG}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l97 lab=HOLDB}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l99 lab=VSS}
T {MND1: releases MDX as HOLDB rises; 4 um holds DSG within 50 mV of VSS against MDX's drain coupling} 2760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l100 lab=DSG}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l101 lab=VG2HI}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l103 lab=VSS}
T {MND2: as MND1} 2760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 440 0 0 {name=MDX l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.5p ad=6.8p ps=12.7u pd=2.72u}
C {devices/lab_pin.sym} 2720 410 0 1 {name=l104 lab=X}
C {devices/lab_pin.sym} 2680 440 0 0 {name=l105 lab=DSG}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 2720 440 0 1 {name=l107 lab=VSS}
T {MDX: 40 um, about 18 ohm on, near 2 sqrt(Lx/Cb) = 16 ohm, so Cb's discharge through Lx does not ring X below VSS; 40 fF on X} 2760 420 0 0 0.2 0.2 {}
T {HOLD for the taper's block} 1800 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPHO l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l210 lab=VDDD}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l211 lab=HOLDB}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l212 lab=HOLD}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l213 lab=VDDD}
T {MPHO, MNHO: HOLDB inverted, into 20 um of gate in the taper; 4 um each, since at 2 and 1 um N2's edges through MNK's overlap kicked HOLD 0.12 V below VSS} 1860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MNHO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l214 lab=HOLD}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l215 lab=HOLDB}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l217 lab=VSS}
T {Kick loads} 2700 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1000 0 0 {name=CCN model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 970 0 0 {name=l230 lab=CN}
C {devices/lab_pin.sym} 2700 1030 0 0 {name=l231 lab=VSS}
T {CCN: 4 fF, since the carrier's edges through MNS's and MPS's overlap kicked CN 0.11 V above VDDD as the carrier came back; 14 fF on a squarer of 2 and 0.5 um held CN high at ss, so the guard never saw the carrier} 2760 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1150 0 0 {name=CRN model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1120 0 0 {name=l232 lab=RUNB}
C {devices/lab_pin.sym} 2700 1180 0 0 {name=l233 lab=VSS}
T {CRN: 14 fF, since ACT's rising edge through MPA kicked the weakly kept RUNB 0.11 V above VDDD} 2760 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1300 0 0 {name=CHO model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1270 0 0 {name=l234 lab=HOLD}
C {devices/lab_pin.sym} 2700 1330 0 0 {name=l235 lab=VSS}
T {CHO: 14 fF against MNK's overlap} 2760 1280 0 0 0.2 0.2 {}
T {Wait after EN rises} 0 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1340 0 0 {name=RW w=0.5e-6 l=75e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l300 lab=EN}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l301 lab=EW}
T {RW, CW: about 40 ns at tt before WAIT falls; rf_input's own header RC (R2, C5) and self-bias settle about 25 ns after EN rises, and the same rhigh and MIM track them over the corners} 30 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1460 0 0 {name=CW model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l302 lab=EW}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l303 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l304 lab=EW}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l305 lab=ENB}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l307 lab=VSS}
T {MNW0: empties CW whenever EN is low, so that every EN rise waits in full} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1740 0 0 {name=MPW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l308 lab=VDDD}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l309 lab=EW}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l310 lab=PW}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l311 lab=VDDD}
T {MPW, MPW2, MNW, MPWF: Schmitt trigger from EW to WAIT, high while EN is low or has just risen. MPW: 2 um, in series with MPW2 as strong as the 1 um MPW it replaces, so that the wait keeps its length} 60 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=MNW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l312 lab=WAIT}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l313 lab=EW}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l315 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MNQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l316 lab=Q}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l317 lab=WAIT}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l319 lab=VSS}
T {MNQ: holds Q and ACT low while WAIT is high, against MPQ's pulses, so that rf_input's start-up swing never reads as a carrier} 60 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1300 0 0 {name=CCB model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l320 lab=CBLO}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l321 lab=VSS}
T {CCB: 20 fF on CBLO, held only by RC's 240 kohm, so that MNB1's channel cannot lift it past VDDD as RUNB rises} 930 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2120 0 0 {name=MPW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l322 lab=PW}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l323 lab=EW}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l324 lab=WAIT}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l325 lab=VDDD}
T {MPW2: 2 um, as MPW. WAIT falls at EW of 0.57 to 0.66 V over the corners, where the plain inverter tripped} 60 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2260 0 0 {name=MPWF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l326 lab=PW}
C {devices/lab_pin.sym} -20 2260 0 0 {name=l327 lab=WAIT}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l328 lab=VSS}
C {devices/lab_pin.sym} 20 2260 0 1 {name=l329 lab=VDDD}
T {MPWF: 1 um, pulls PW down once WAIT falls, so that WAIT rises again only with EW 0.11 to 0.20 V lower. Without it, VDDD's carrier ripple made WAIT cross half of VDDD up to 7 times as EW rose, and the latch followed. The feedback sits on the p side, since an n-side middle node was kicked 0.16 V below VSS as MNW0 emptied CW} 60 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1450 0 0 {name=CACT model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1420 0 0 {name=l330 lab=ACT}
C {devices/lab_pin.sym} 2700 1480 0 0 {name=l331 lab=VSS}
T {CACT: 10 fF, since QB's fast rise as MNQ emptied Q with EN falling kicked ACT 87 mV above VDDD through MPI2's and MNI2's overlap; it slows ACT by about 50 ps against the 0.5 ns of a gap} 2760 1430 0 0 0.2 0.2 {}
T {MNW: 0.5 um, the trip against the p pair} 60 1820 0 0 0.2 0.2 {}
