hierarchical stress case
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include stress_hier_cells.spice

.subckt buf A Y VDD VSS
x1 A mid VDD VSS inv
X2 mid Y VDD VSS
+ inv
.ends

.subckt chain IN OUT VDD VBAT VSS
xb IN n1 VDD VSS buf
XMH vbat n1 casc
+ VSS sg13_hv_nmos w = 1u l=0.45u ng=1 m=1
+ as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMP Casc OUT VBAT VBAT sg13_hv_pmos w={2 * 0.5u} l=0.45u ng=1 m=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
R1 casc VSS 10k
x3 n1 OUT VDD 0 inv
.ends

vdd vdd 0 1.3
vbat vbat 0 3.6
vin in 0 pulse(0 1.3 0.2n 50p 50p 0.5n 1n)
xdut in out vdd vbat 0 chain
.control
set num_threads=1
save v(out) v(vdd) v(vbat) v(in) v(xdut.n1) v(xdut.casc) v(xdut.xb.mid)
tran 10p 2n
write stress_hier.raw
.endc
.end
