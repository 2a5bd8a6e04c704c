* Written by make netlists (xschem) from xschem/out_match.sch, x_tank.sch and ind_q10.sch; a test input.
.subckt out_match D RFOUT VDDPA VSS
*.PININFO D:B RFOUT:B VDDPA:B VSS:B
XLDC VDDPA D ind_q10 l=3.1n
XCP D VSS cap_cmim w=5.8e-6 l=5.8e-6 m=1
XLS D arm ind_q10 l=1.2n
XCS blk RFOUT cap_cmim w=63.2e-6 l=63.2e-6 m=1
XLH arm blk ind_q10 l=0.75n
XCH arm blk cap_cmim w=30.6e-6 l=30.6e-6 m=1
XLT RFOUT trap ind_q10 l=3n
XCT trap VSS cap_cmim w=15.3e-6 l=15.3e-6 m=1
XCDC1 VDDPA VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDC2 VDDPA VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDC3 VDDPA VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDC4 VDDPA VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDC5 VDDPA VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDC6 VDDPA VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDC7 VDDPA VSS cap_cmim w=70e-6 l=70e-6 m=1
XCDC8 VDDPA VSS cap_cmim w=70e-6 l=70e-6 m=1
.ends
.subckt x_tank X VSS mid
*.PININFO X:B VSS:B mid:B
XLX X mid ind_q10 l=1.7n
XCB1 mid VSS cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCB2 mid VSS cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCB3 mid VSS cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCB4 mid VSS cap_cmim w=64.5e-6 l=64.5e-6 m=1
.ends
.subckt ind_q10 A B l=1n
*.PININFO A:B B:B
L1 A loss l m=1
R1 loss B '2*3.14159265*2.45e9*l/10' m=1
.ends
