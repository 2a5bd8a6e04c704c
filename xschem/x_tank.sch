v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tank at X: the branch cancels X's capacitance at the carrier, Lx = (1/Cx + 1/Cb) / w^2} 20 -260 0 0 0.3 0.3 {}
C {ind_q10.sym} 100 -150 0 0 {name=XLX l=1.31n}
T {XLX: 1.31 nH against Cx 4.09 pF at tt and Cb} 130 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l2 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CB model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
T {CB: 15 pF, the DC block, large so that Lx sets the tuning} 130 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 lab=VSS}
C {devices/iopin.sym} 400 -150 0 0 {name=p1 lab=X}
C {devices/iopin.sym} 400 -110 0 0 {name=p2 lab=VSS}
