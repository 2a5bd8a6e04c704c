.subckt pair p q vss params: w=1u
XMA p q vss vss sg13_hv_pmos w={w} l=0.45u
XMB q inner VSS vss sg13_lv_nmos w=1u l=0.13u
.ends pair
