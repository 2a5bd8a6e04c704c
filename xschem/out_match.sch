v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Finite DC feed, z = 1.3 at 35 mW: Xdc = 1.3 Rdc} 20 -260 0 0 0.3 0.3 {}
C {ind_q10.sym} 100 -150 0 0 {name=XLDC l=3.1n}
T {XLDC: 3.1 nH, z = 1.16 at the design power. The calculator's 3.47 nH (z = 1.3) was retuned at every corner with the drawn core's path resistances, for Pout and PAE at the slow corners} 130 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l1 lab=VDDPA}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l2 lab=D}
T {Drain capacitance: the calculator's 1.015 pF less the switch's own} 20 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
T {CP: 0.05 pF, a trim only. The switch's own drain capacitance, 1.0 pF at 3 V and 2.7 pF at 0 V, already fills the network's 1.015 pF, so M1 closes with D at about 0.7 V at tt, not at zero} 130 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 lab=D}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 lab=VSS}
T {Series arm: Ls, the block and Cs, from 50 ohm and the trap up to R + jX} 400 -260 0 0 0.3 0.3 {}
C {ind_q10.sym} 400 -150 0 0 {name=XLS l=1.2n}
T {XLS: 1.2 nH, the rest of the arm's 2.2 nH beside the block's 1.0 nH at the carrier} 430 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l6 lab=arm}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CS model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
T {CS: 6 pF, large for a low loaded Q, and the DC block} 430 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=blk}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=RFOUT}
T {Second-harmonic trap, series resonant at 4.9 GHz} 700 -260 0 0 0.3 0.3 {}
C {ind_q10.sym} 700 -150 0 0 {name=XLT l=3n}
T {XLT: 3 nH, small susceptance at the carrier} 730 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l9 lab=RFOUT}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l10 lab=trap}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CT model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
T {CT: 0.352 pF with 3 nH at 4.9 GHz. The 10 % MIM corner moves the trap by about 5 %, half its width, so H2 reaches -21.4 dBc at ff_cold} 730 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l11 lab=trap}
C {devices/lab_pin.sym} 700 30 0 0 {name=l12 lab=VSS}
C {devices/iopin.sym} 1000 -150 0 0 {name=p1 lab=D}
C {devices/iopin.sym} 1000 -110 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} 1000 -70 0 0 {name=p3 lab=VDDPA}
C {devices/iopin.sym} 1000 -30 0 0 {name=p4 lab=VSS}
T {VDDPA decap at the top of Ldc} 20 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 250 0 0 {name=CDC1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 220 0 0 {name=l22 lab=VDDPA}
C {devices/lab_pin.sym} 100 280 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 220 250 0 0 {name=CDC2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l24 lab=VDDPA}
C {devices/lab_pin.sym} 220 280 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 340 250 0 0 {name=CDC3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 220 0 0 {name=l26 lab=VDDPA}
C {devices/lab_pin.sym} 340 280 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 250 0 0 {name=CDC4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 220 0 0 {name=l28 lab=VDDPA}
C {devices/lab_pin.sym} 460 280 0 0 {name=l29 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 580 250 0 0 {name=CDC5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 220 0 0 {name=l30 lab=VDDPA}
C {devices/lab_pin.sym} 580 280 0 0 {name=l31 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 250 0 0 {name=CDC6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l32 lab=VDDPA}
C {devices/lab_pin.sym} 700 280 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 250 0 0 {name=CDC7 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l34 lab=VDDPA}
C {devices/lab_pin.sym} 820 280 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 940 250 0 0 {name=CDC8 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 220 0 0 {name=l36 lab=VDDPA}
C {devices/lab_pin.sym} 940 280 0 0 {name=l37 lab=VSS}
T {CDC1 to CDC8: 59 pF in eight tiles within MIM.g. With 1 nH and 0.1 ohm on every rail they cost 0.04 dB of Pout and 0.47 points of drain efficiency against ideal supplies at tt (pa bench on the tree of 316e34e), where 44 pF lost 0.8 points} 130 160 0 0 0.2 0.2 {}
T {Second-harmonic block, parallel resonant at 4.9 GHz in the series arm} 400 -400 0 0 0.3 0.3 {}
T {Ch = 1 / ((2 w)^2 Lh) = 1.41 pF. At the carrier it is j w Lh / (1 - 1/4) = j15.4 ohm, with 2.1 ohm of loss. At 4.9 GHz it is (2 w Lh)^2 / Rh = 462 ohm, which the MIM corner detunes to about 195 ohm. Its rejection multiplies the trap's, so the detuned pair stays below -30 dBc} 400 -370 0 0 0.2 0.2 {}
C {ind_q10.sym} 560 -150 0 0 {name=XLH l=0.75n}
T {XLH: 0.75 nH, so that the arm stays inductive at 7.35 GHz} 590 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -180 0 0 {name=l13 lab=arm}
C {devices/lab_pin.sym} 560 -120 0 0 {name=l14 lab=blk}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CH model=cap_cmim w=30.6e-6 l=30.6e-6 m=1 spiceprefix=X}
T {CH: 1.41 pF against 0.75 nH at 4.9 GHz} 590 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l15 lab=arm}
C {devices/lab_pin.sym} 560 30 0 0 {name=l16 lab=blk}
