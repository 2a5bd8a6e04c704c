v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {The kit has no inductor model: L with a series R for Q = 10 at 2.45 GHz} 20 -120 0 0 0.3 0.3 {}
C {devices/ind.sym} 100 0 0 0 {name=L1 value=l m=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 lab=loss}
C {devices/res.sym} 100 100 0 0 {name=R1 value="'2*3.14159265*2.45e9*l/10'" m=1}
T {R1: keeps the DC drop too, which is conservative} 130 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 70 0 0 {name=l3 lab=loss}
C {devices/lab_pin.sym} 100 130 0 0 {name=l4 lab=B}
C {devices/iopin.sym} 300 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 300 40 0 0 {name=p2 lab=B}
