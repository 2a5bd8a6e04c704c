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
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CB model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
T {CB: 25 pF, the DC block, six times Cx so that Lx sets the tuning} 130 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 lab=VSS}
C {devices/iopin.sym} 400 -150 0 0 {name=p1 lab=X}
C {devices/iopin.sym} 400 -110 0 0 {name=p2 lab=VSS}
