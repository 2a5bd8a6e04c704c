v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p100 lab=EN}
C {devices/opin.sym} -400 -360 0 0 {name=p101 lab=ENB}
C {devices/opin.sym} -400 -320 0 0 {name=p102 lab=VG2}
C {devices/iopin.sym} -400 -280 0 0 {name=p103 lab=VDDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p104 lab=VBAT}
C {devices/iopin.sym} -400 -200 0 0 {name=p105 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p106 lab=HOLDB}
T {Enable buffer} -400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 0 0 0 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.36p ps=9.36u pd=0.68u}
C {devices/lab_pin.sym} -360 -30 0 1 {name=p1 lab=VDDD}
C {devices/lab_pin.sym} -400 0 0 0 {name=p2 lab=EN}
C {devices/lab_pin.sym} -360 30 0 1 {name=p3 lab=ENI}
C {devices/lab_pin.sym} -360 0 0 1 {name=p4 lab=VDDD}
T {MP1, MN1: drive CK in 0.3 ns, 15 fF on EN} -320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 100 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -360 70 0 1 {name=p5 lab=ENI}
C {devices/lab_pin.sym} -400 100 0 0 {name=p6 lab=EN}
C {devices/lab_pin.sym} -360 130 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} -360 100 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 240 0 0 {name=MP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} -360 210 0 1 {name=p9 lab=VDDD}
C {devices/lab_pin.sym} -400 240 0 0 {name=p10 lab=ENI}
C {devices/lab_pin.sym} -360 270 0 1 {name=p11 lab=ENP}
C {devices/lab_pin.sym} -360 240 0 1 {name=p12 lab=VDDD}
T {MP2, MN2: drive MP3, MN3} -320 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 340 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} -360 310 0 1 {name=p13 lab=ENP}
C {devices/lab_pin.sym} -400 340 0 0 {name=p14 lab=ENI}
C {devices/lab_pin.sym} -360 370 0 1 {name=p15 lab=VSS}
C {devices/lab_pin.sym} -360 340 0 1 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 480 0 0 {name=MP3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=4.08p ps=10.72u pd=2.04u}
C {devices/lab_pin.sym} -360 450 0 1 {name=p17 lab=VDDD}
C {devices/lab_pin.sym} -400 480 0 0 {name=p18 lab=ENP}
C {devices/lab_pin.sym} -360 510 0 1 {name=p19 lab=ENB}
C {devices/lab_pin.sym} -360 480 0 1 {name=p20 lab=VDDD}
T {MP3, MN3: ENB drives rf_input alone, whatever HOLDB does, so that the guard still sees the carrier; kept stiff, as a 2/1 um pair let rf_input kick ENB 0.15 V past the rails} -320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 580 0 0 {name=MN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.36p ps=9.36u pd=0.68u}
C {devices/lab_pin.sym} -360 550 0 1 {name=p21 lab=ENB}
C {devices/lab_pin.sym} -400 580 0 0 {name=p22 lab=ENP}
C {devices/lab_pin.sym} -360 610 0 1 {name=p23 lab=VSS}
C {devices/lab_pin.sym} -360 580 0 1 {name=p24 lab=VSS}
T {Level translation} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 0 {name=MNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 240 70 0 1 {name=p25 lab=T}
C {devices/lab_pin.sym} 200 100 0 0 {name=p26 lab=ENV}
C {devices/lab_pin.sym} 240 130 0 1 {name=p27 lab=VSS}
C {devices/lab_pin.sym} 240 100 0 1 {name=p28 lab=VSS}
T {MNL: switches the translation current} 280 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -140 0 0 {name=MPT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 240 -170 0 1 {name=p29 lab=VDDD}
C {devices/lab_pin.sym} 200 -140 0 0 {name=p30 lab=ENV}
C {devices/lab_pin.sym} 240 -110 0 1 {name=p31 lab=T}
C {devices/lab_pin.sym} 240 -140 0 1 {name=p32 lab=VDDD}
T {MPT: holds T at VDDD when disabled, where the well leakage would lift it above 1.4 V} 280 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 100 0 0 {name=CK model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 0 {name=p33 lab=G}
C {devices/lab_pin.sym} 460 130 0 0 {name=p34 lab=ENVB}
T {CK: ENVB kicks G down about 1 V before MNL pulls T low, so MNH never sees VBAT, on EN rising and on HOLDB rising} 490 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 0 0 0 {name=MNH l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.6p ad=3.6p ps=7.2u pd=7.2u}
C {devices/lab_pin.sym} 240 -30 0 1 {name=p35 lab=G}
C {devices/lab_pin.sym} 200 0 0 0 {name=p36 lab=VDDD}
C {devices/lab_pin.sym} 240 30 0 1 {name=p37 lab=T}
C {devices/lab_pin.sym} 240 0 0 1 {name=p38 lab=T}
T {MNH: long channel sets the translation current, 25 to 75 uA} 280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 220 240 0 0 {name=IWT model=isolbox l=5u w=5u spiceprefix=X}
C {devices/lab_pin.sym} 220 180 0 0 {name=p39 lab=T}
C {devices/lab_pin.sym} 220 240 0 0 {name=p40 lab=VBAT}
C {devices/lab_pin.sym} 220 300 0 0 {name=p41 lab=VSS}
T {IWT: isolated p-well of MNH, whose drain rests at VBAT when disabled} 250 230 0 0 0.2 0.2 {}
T {Protected switch} 700 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MPU l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.2p ad=1.2p ps=3.2u pd=3.2u}
C {devices/lab_pin.sym} 740 -30 0 1 {name=p42 lab=VBAT}
C {devices/lab_pin.sym} 700 0 0 0 {name=p43 lab=G}
C {devices/lab_pin.sym} 740 30 0 1 {name=p44 lab=G}
C {devices/lab_pin.sym} 740 0 0 1 {name=p45 lab=VBAT}
T {MPU: mirror input, holds G within 1.5 V of VBAT} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 140 0 0 {name=MPS l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=36p ad=30p ps=27.2u pd=6u}
C {devices/lab_pin.sym} 740 110 0 1 {name=p46 lab=VBAT}
C {devices/lab_pin.sym} 700 140 0 0 {name=p47 lab=G}
C {devices/lab_pin.sym} 740 170 0 1 {name=p48 lab=P}
C {devices/lab_pin.sym} 740 140 0 1 {name=p49 lab=VBAT}
T {MPS: switch, mirrors MPU by 50, so the inrush stays within 1 to 2.6 mA} 780 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 280 0 0 {name=MPP l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=36p ad=30p ps=27.2u pd=6u}
C {devices/lab_pin.sym} 740 250 0 1 {name=p50 lab=P}
C {devices/lab_pin.sym} 700 280 0 0 {name=p51 lab=VDDD}
C {devices/lab_pin.sym} 740 310 0 1 {name=p52 lab=VS}
C {devices/lab_pin.sym} 740 280 0 1 {name=p53 lab=P}
T {MPP: gate on VDDD, keeps P above VDDD when disabled} 780 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 280 0 0 {name=MPK l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.3p ad=0.3p ps=2.2u pd=2.2u}
C {devices/lab_pin.sym} 980 250 0 1 {name=p106 lab=P}
C {devices/lab_pin.sym} 940 280 0 0 {name=p107 lab=VS}
C {devices/lab_pin.sym} 980 310 0 1 {name=p108 lab=VDDD}
C {devices/lab_pin.sym} 980 280 0 1 {name=p109 lab=P}
T {MPK: holds P at VDDD while VS is down, that is whenever MPS is off (G high, from EN or any other disable), so MPS carries VBAT less VDDD at rest, not VBAT; off once MPP feeds VS; hv with its well on P, since P rises to VBAT; 0.5/10 um, weak on purpose: it only has to beat leakage, and it adds under 1 uA to the reversed-supply path (VDDD up, VBAT at 0) through the drain of MPS into its well} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 0 0 0 {name=RPU w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=p54 lab=VBAT}
C {devices/lab_pin.sym} 960 30 0 0 {name=p55 lab=G}
T {RPU: returns G to VBAT within 0.3 us when disabled, where MPU alone leaves MPS leaking} 990 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 420 0 0 {name=CWG m=1 value=10f}
C {devices/lab_pin.sym} 720 390 0 0 {name=p56 lab=G}
C {devices/lab_pin.sym} 720 450 0 0 {name=p57 lab=VSS}
T {CWG: wire estimate on G} 750 410 0 0 0.2 0.2 {}
T {Threshold replica} 1200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1220 0 0 0 {name=RR w=0.5e-6 l=48e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p58 lab=VS}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p59 lab=VREF}
T {RR: 4 to 18 uA into the replica stack} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=MNF l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6p ad=6p ps=11.2u pd=11.2u}
C {devices/lab_pin.sym} 1220 90 0 1 {name=p60 lab=VREF}
C {devices/lab_pin.sym} 1180 120 0 0 {name=p61 lab=VREF}
C {devices/lab_pin.sym} 1220 150 0 1 {name=p62 lab=N1}
C {devices/lab_pin.sym} 1220 120 0 1 {name=p63 lab=VG2}
T {MNF: one finger of MNO, sets its gate-source drop} 1260 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MNR l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6p ad=6p ps=11.2u pd=11.2u}
C {devices/lab_pin.sym} 1220 290 0 1 {name=p64 lab=N1}
C {devices/lab_pin.sym} 1180 320 0 0 {name=p65 lab=NG}
C {devices/lab_pin.sym} 1220 350 0 1 {name=p66 lab=VSS}
C {devices/lab_pin.sym} 1220 320 0 1 {name=p67 lab=VSS}
T {MNR: M2's length, 10 um, the width of two of its 5 um fingers} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 240 0 0 {name=RT w=0.5e-6 l=150e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 210 0 0 {name=p68 lab=N1}
C {devices/lab_pin.sym} 1420 270 0 0 {name=p69 lab=NG}
T {RT, RB: N1 is twice the replica's gate-source drop; the gain cancels the spread of its current, so VG2 less the threshold of M2 holds 0.70 V} 1450 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 400 0 0 {name=RB w=0.5e-6 l=150e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 370 0 0 {name=p70 lab=NG}
C {devices/lab_pin.sym} 1420 430 0 0 {name=p71 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1620 240 0 0 {name=CT model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 0 {name=p72 lab=N1}
C {devices/lab_pin.sym} 1620 270 0 0 {name=p73 lab=NG}
T {CT, CT2: across RT and RT2 against the gate capacitance, so the dividers follow fast edges and VG2 does not overshoot} 1650 230 0 0 0.2 0.2 {}
T {Output follower} 1800 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MNO l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18p ad=18p ps=13.6u pd=13.6u}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=p74 lab=VS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p75 lab=VREF}
C {devices/lab_pin.sym} 1820 30 0 1 {name=p76 lab=VG2}
C {devices/lab_pin.sym} 1820 0 0 1 {name=p77 lab=VG2}
T {MNO: MNF scaled by 5, charges the VG2 decap at the switch limit, then holds VG2 at N1} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1820 160 0 0 {name=IWO model=isolbox l=14u w=14u spiceprefix=X}
C {devices/lab_pin.sym} 1820 100 0 0 {name=p78 lab=VG2}
C {devices/lab_pin.sym} 1820 160 0 0 {name=p79 lab=VBAT}
C {devices/lab_pin.sym} 1820 220 0 0 {name=p80 lab=VSS}
T {IWO: isolated p-well of MNO and MNF, body on VG2 keeps drain to body below 2.5 V} 1850 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 240 0 0 {name=MNS l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18p ad=18p ps=13.6u pd=13.6u}
C {devices/lab_pin.sym} 2120 210 0 1 {name=p81 lab=VG2}
C {devices/lab_pin.sym} 2080 240 0 0 {name=p82 lab=NG2}
C {devices/lab_pin.sym} 2120 270 0 1 {name=p83 lab=VSS}
C {devices/lab_pin.sym} 2120 240 0 1 {name=p84 lab=VSS}
T {MNS, RT2, RB2: MNR, RT, RB scaled by 5, sink of MNO; it pulls hard once VG2 passes N1, 17 to 90 uA} 2160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2320 160 0 0 {name=RT2 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 130 0 0 {name=p85 lab=VG2}
C {devices/lab_pin.sym} 2320 190 0 0 {name=p86 lab=NG2}
C {sg13g2_pr/rhigh.sym} 2320 320 0 0 {name=RB2 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 290 0 0 {name=p87 lab=NG2}
C {devices/lab_pin.sym} 2320 350 0 0 {name=p88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2520 160 0 0 {name=CT2 model=cap_cmim w=7.7e-6 l=7.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 0 {name=p89 lab=VG2}
C {devices/lab_pin.sym} 2520 190 0 0 {name=p90 lab=NG2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 380 0 0 {name=MND l=0.45u w=480u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=150p ad=144p ps=50u pd=28.8u}
C {devices/lab_pin.sym} 1820 350 0 1 {name=p91 lab=VG2}
C {devices/lab_pin.sym} 1780 380 0 0 {name=p92 lab=VG2OFF}
C {devices/lab_pin.sym} 1820 410 0 1 {name=p93 lab=VSS}
C {devices/lab_pin.sym} 1820 380 0 1 {name=p94 lab=VSS}
T {MND: VG2 below 0.3 V in 10 ns against 55 pF at VDDD 1.1 V} 1860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 120 0 0 {name=CSU model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 90 0 0 {name=p95 lab=VREF}
C {devices/lab_pin.sym} 1500 150 0 0 {name=p96 lab=VS}
T {CSU: VREF follows VS on both edges, so MNO conducts and VS never runs up to VBAT ahead of VG2} 1530 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 460 0 0 {name=CWV m=1 value=50f}
C {devices/lab_pin.sym} 2100 430 0 0 {name=p97 lab=VG2}
C {devices/lab_pin.sym} 2100 490 0 0 {name=p98 lab=VSS}
T {CWV: wire estimate on VG2} 2130 450 0 0 0.2 0.2 {}
T {VG2 enable: EN and HOLDB; ENB to rf_input stays on EN alone} -400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 800 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.36p ps=9.36u pd=0.68u}
C {devices/lab_pin.sym} -360 770 0 1 {name=p110 lab=VDDD}
C {devices/lab_pin.sym} -400 800 0 0 {name=p111 lab=EN}
C {devices/lab_pin.sym} -360 830 0 1 {name=p112 lab=ENVB}
C {devices/lab_pin.sym} -360 800 0 1 {name=p113 lab=VDDD}
T {MP4, MP5, MN4, MN5: ENVB = not (EN and HOLDB), sized as MP1, MN1 for CK} -320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 900 0 0 {name=MP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.36p ps=9.36u pd=0.68u}
C {devices/lab_pin.sym} -360 870 0 1 {name=p114 lab=VDDD}
C {devices/lab_pin.sym} -400 900 0 0 {name=p115 lab=HOLDB}
C {devices/lab_pin.sym} -360 930 0 1 {name=p116 lab=ENVB}
C {devices/lab_pin.sym} -360 900 0 1 {name=p117 lab=VDDD}
T {MP5: HOLDB low holds the VG2 path off} -320 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 1000 0 0 {name=MN4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.36p ps=9.36u pd=0.68u}
C {devices/lab_pin.sym} -360 970 0 1 {name=p118 lab=ENVB}
C {devices/lab_pin.sym} -400 1000 0 0 {name=p119 lab=EN}
C {devices/lab_pin.sym} -360 1030 0 1 {name=p120 lab=NE}
C {devices/lab_pin.sym} -360 1000 0 1 {name=p121 lab=VSS}
T {MN4: series, twice MN1} -320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 1100 0 0 {name=MN5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.36p ps=9.36u pd=0.68u}
C {devices/lab_pin.sym} -360 1070 0 1 {name=p122 lab=NE}
C {devices/lab_pin.sym} -400 1100 0 0 {name=p123 lab=HOLDB}
C {devices/lab_pin.sym} -360 1130 0 1 {name=p124 lab=VSS}
C {devices/lab_pin.sym} -360 1100 0 1 {name=p125 lab=VSS}
T {MN5: series, twice MN1} -320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 1240 0 0 {name=MP6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} -360 1210 0 1 {name=p126 lab=VDDD}
C {devices/lab_pin.sym} -400 1240 0 0 {name=p127 lab=ENVB}
C {devices/lab_pin.sym} -360 1270 0 1 {name=p128 lab=ENV}
C {devices/lab_pin.sym} -360 1240 0 1 {name=p129 lab=VDDD}
T {MP6, MN6: ENV drives MNL, MPT and MP7, MN7, as MP2, MN2 did} -320 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 1340 0 0 {name=MN6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} -360 1310 0 1 {name=p130 lab=ENV}
C {devices/lab_pin.sym} -400 1340 0 0 {name=p131 lab=ENVB}
C {devices/lab_pin.sym} -360 1370 0 1 {name=p132 lab=VSS}
C {devices/lab_pin.sym} -360 1340 0 1 {name=p133 lab=VSS}
T {MN6: as MN2} -320 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 1480 0 0 {name=MP7 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=4.08p ps=10.72u pd=2.04u}
C {devices/lab_pin.sym} -360 1450 0 1 {name=p134 lab=VDDD}
C {devices/lab_pin.sym} -400 1480 0 0 {name=p135 lab=ENV}
C {devices/lab_pin.sym} -360 1510 0 1 {name=p136 lab=VG2OFF}
C {devices/lab_pin.sym} -360 1480 0 1 {name=p137 lab=VDDD}
T {MP7, MN7: VG2OFF, the VG2 path disable, drives MND in 0.3 ns} -320 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 1580 0 0 {name=MN7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.36p ps=9.36u pd=0.68u}
C {devices/lab_pin.sym} -360 1550 0 1 {name=p138 lab=VG2OFF}
C {devices/lab_pin.sym} -400 1580 0 0 {name=p139 lab=ENV}
C {devices/lab_pin.sym} -360 1610 0 1 {name=p140 lab=VSS}
C {devices/lab_pin.sym} -360 1580 0 1 {name=p141 lab=VSS}
T {MN7: as MN3 was} -320 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 1720 0 0 {name=MPNE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -360 1690 0 1 {name=p150 lab=VDDD}
C {devices/lab_pin.sym} -400 1720 0 0 {name=p151 lab=HOLDB}
C {devices/lab_pin.sym} -360 1750 0 1 {name=p152 lab=NE}
C {devices/lab_pin.sym} -360 1720 0 1 {name=p153 lab=VDDD}
T {MPNE: holds NE at VDDD while HOLDB is low; floating at VSS under an open MN4, MN5's falling gate kicked it 0.2 V below VSS. 2 um, since at 0.5 um EN's rising edge still kicked NE 0.15 V above VDDD} -320 1700 0 0 0.2 0.2 {}
