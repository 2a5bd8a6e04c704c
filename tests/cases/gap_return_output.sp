gap_return's measures on a known output
* 1 V at 2.45 GHz until 60 ns, nothing in the 5 ns gap, then an envelope that rises in a
* straight line from 65 ns over ramp to after volts. The test sets both parameters.
.param after = 1 ramp = 40n
venvelope envelope 0 pwl(0 1 60n 1 60.02n 0 65n 0 {65n + ramp} {after} 1u {after})
brf rfout 0 v = v(envelope) * sin(2 * 3.14159265358979 * 2.45e9 * time)
rrf rfout 0 50
vmid xdut.mid 0 0.5
vvg2 xdut.vg2 0 1.2
