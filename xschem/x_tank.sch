v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tank at X: Lx and Cb sized as a pair, Lx = (1/C + 1/Cb) / w^2 for the part C of X's capacitance cancelled} 20 -260 0 0 0.3 0.3 {}
C {ind_q10.sym} 100 -150 0 0 {name=XLX l=1.7n}
T {XLX: 1.7 nH cancels 2.8 pF of X's 4.1 pF. Full cancellation leaves X resonant at the carrier, where D's drawn coupling lifts it above 1.4 V at ff_cold} 130 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l2 lab=mid}
T {Cb: 25 pF, the DC block, six times Cx so that Lx sets the tuning. Four tiles, as one MIM may hold at most 5625 um2 (MIM.g)} 20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CB1 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
T {CB1: 6.25 pF, one of four tiles under the kit's largest MIM} 130 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CB2 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
T {CB2: 6.25 pF, one of four tiles under the kit's largest MIM} 130 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 70 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 100 130 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=CB3 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
T {CB3: 6.25 pF, one of four tiles under the kit's largest MIM} 130 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 170 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 100 230 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CB4 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
T {CB4: 6.25 pF, one of four tiles under the kit's largest MIM} 130 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 270 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 100 330 0 0 {name=l10 lab=VSS}
C {devices/iopin.sym} 400 -150 0 0 {name=p1 lab=X}
C {devices/iopin.sym} 400 -110 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 400 -70 0 0 {name=p3 lab=mid}
T {mid: Cb's voltage, read by the idle guard} 430 -80 0 0 0.2 0.2 {}
