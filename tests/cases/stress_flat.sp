X-band stress case whose title looks like an instance
.include stress_flat_cells.spice

* top-level devices
XM1 d1 g1 0 0 sg13_lv_nmos w=1u l=0.13u
XM2 D2 G2 S2 B2
+ SG13_LV_PMOS w = {2 * 1u}
+ l=0.13u ; inline comment
XH1 dh gh 0 gnd sg13_hv_nmos w=1u l=0.45u
xcell a b 0 pair
r1 d1 0 1k

.control
save all
x_not_an_instance in control
.endc
.end
XM9 after end sg13_lv_nmos
