gaps' measures on known signals
* An output of 1 V at 2.45 GHz in the bursts of the short sequence, none in the 500 ns gap, then an
* envelope that rises in a straight line from 1130 ns over long_ramp to long_after volts. The enable
* sequence's bursts hold that level, the output is off from its second gap until EN rises at 1730 ns,
* and then it rises over enable_ramp to enable_after volts. The test sets the four parameters.
.param long_after = 1 long_ramp = 40n enable_after = 1 enable_ramp = 40n
venvelope envelope 0 pwl(0 0 10n 0 10.02n 1 630n 1 630.02n 0 1130n 0 {1130n + long_ramp} {long_after}
+ 1330n {long_after} 1330.02n 0 1380n 0 1380.02n {long_after} 1580.1n {long_after} 1580.12n 0
+ 1730n 0 {1730n + enable_ramp} {enable_after} 2u {enable_after})
brf rfout 0 v = v(envelope) * sin(2 * 3.14159265358979 * 2.45e9 * time)
rrf rfout 0 50

* Cb reads the time in microseconds, so each return's time shows in its figure.
vmid xdut.mid 0 pwl(0 0 2u 2)

* X: one peak in each 60 ns after a return, of 0.5, 0.6, 0.7, 0.8 and 0.9 V, and 1.5 V at 300 ns,
* outside them all
vx xdut.x 0 pwl(0 0 239n 0 240n 0.5 241n 0 299n 0 300n 1.5 301n 0 449n 0 450n 0.6 451n 0
+ 1159n 0 1160n 0.7 1161n 0 1399n 0 1400n 0.8 1401n 0 1759n 0 1760n 0.9 1761n 0)

* VG2 at 1 V, and 2, 3, 4, 1 and 5 mV above it over the last 10 ns before the gaps at 210, 411,
* 630, 1330 and 1580.1 ns
vvg2 xdut.vg2 0 pwl(0 1 199n 1 200n 1.002 210n 1.002 211n 1 400n 1 401n 1.003 411n 1.003 412n 1
+ 619n 1 620n 1.004 630n 1.004 631n 1 1319n 1 1320n 1.001 1330n 1.001 1331n 1
+ 1569n 1 1570.1n 1.005 1580.1n 1.005 1581n 1)
