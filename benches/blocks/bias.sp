bias cell: VG2 turn-on, turn-off, currents and stress
.option method=gear reltol=1e-4

* supplies
vbat vbat 0 {vbat}
vddd vddd 0 {vdd}
vfeed feed 0 {vdd}

* enable from a 50 ohm driver
ven enr 0 pulse(0 {vdd} 200n 100p 100p 1500n 10u)
ren enr en 50

xbias en enb vg2 vddd vbat 0 vddd bias

* VG2 decap of pa_core, 7 x 7.1 pF
xc1 vg2 0 cap_cmim w=69u l=69u
xc2 vg2 0 cap_cmim w=69u l=69u
xc3 vg2 0 cap_cmim w=69u l=69u
xc4 vg2 0 cap_cmim w=69u l=69u
xc5 vg2 0 cap_cmim w=69u l=69u
xc6 vg2 0 cap_cmim w=69u l=69u
xc7 vg2 0 cap_cmim w=69u l=69u

* cascode M2, triode so that its whole gate capacitance loads VG2
xm2 d vg2 x x sg13_hv_nmos w=2240u l=0.45u ng=224 m=1 as=678p ad=672p ps=155.6u pd=134.4u
rd feed d 100
rx x 0 1

* gates of the rf_input header and clamp on ENB
xmh vddd enb vddd vddd sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.1p ad=3.4p ps=12u pd=1.36u
xmc 0 enb 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.02p ps=7.36u pd=0.68u

* 20 uA drawn from VG2 for 300 ns while enabled gives its Thevenin resistance
iprobe vg2 0 pulse(0 20u 1000n 1n 1n 300n 10u)

* threshold of one M2 finger at 100 nA W/L, a probe outside the cell
ith 0 th 2.222u
xth th th 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1 as=6p ad=6p ps=11.2u pd=11.2u

.control
set num_threads=1
save v(vg2) v(en) v(th) i(vbat) i(vddd) v(vbat) v(vddd) v(enb) v(xbias.g) v(xbias.t) v(xbias.p) v(xbias.vs) v(xbias.vref) v(xbias.n1) v(xbias.ng) v(xbias.ng2) v(xbias.eni) v(xbias.enp)
tran 0.2n 3400n

* settled values
meas tran vg2_v avg v(vg2) from=1600n to=1700n
meas tran vth_m2_v avg v(th) from=1600n to=1700n
let vov = vg2_v - vth_m2_v
echo "vg2_v = $&vg2_v"
echo "vth_m2_v = $&vth_m2_v"
echo "vov_v = $&vov"

* rise from EN at 200 ns
let v10 = 0.1*vg2_v
let v63 = 0.632*vg2_v
let v90 = 0.9*vg2_v
let v98 = 0.98*vg2_v
meas tran t10 when v(vg2)=v10 rise=1
meas tran t63 when v(vg2)=v63 rise=1
meas tran t90 when v(vg2)=v90 rise=1
meas tran t98 when v(vg2)=v98 rise=1
let rise_ns = (t90 - t10)*1e9
let tau_ns = (t63 - 200n)*1e9
let settle_ns = (t98 - 200n)*1e9
echo "vg2_rise_10_90_ns = $&rise_ns"
echo "vg2_tau_ns = $&tau_ns"
echo "vg2_settle_2pct_ns = $&settle_ns"

* overshoot and small-signal response
meas tran vg2_peak_v max v(vg2) from=200n to=1000n
meas tran vg2_before avg v(vg2) from=950n to=1000n
meas tran vg2_loaded avg v(vg2) from=1250n to=1300n
let dv = vg2_before - vg2_loaded
let rth_kohm = dv/20u/1e3
let v63s = vg2_before - 0.632*dv
meas tran tsmall when v(vg2)=v63s fall=1 td=1000n
let small_tau_ns = (tsmall - 1001n)*1e9
echo "vg2_peak_v = $&vg2_peak_v"
echo "vg2_rth_kohm = $&rth_kohm"
echo "vg2_small_tau_ns = $&small_tau_ns"

* fall from EN at 1700 ns
meas tran tlow when v(vg2)=0.3 fall=1 td=1700n
let fall_ns = (tlow - 1700n)*1e9
echo "vg2_fall_ns = $&fall_ns"

* battery current
meas tran ibat_on avg i(vbat) from=1600n to=1700n
meas tran ibat_off avg i(vbat) from=3200n to=3400n
meas tran iddd_off avg i(vddd) from=3200n to=3400n
let ion = -ibat_on*1e6
let ioff = -ibat_off*1e6
let idoff = -iddd_off*1e6
echo "ivbat_enabled_ua = $&ion"
echo "ivbat_disabled_ua = $&ioff"
echo "ivddd_disabled_ua = $&idoff"

* terminal pairs of the cell's devices
let hv = 0
foreach pr v(vbat)-v(xbias.g) v(vbat)-v(xbias.p) v(xbias.p)-v(xbias.g) v(xbias.p)-v(xbias.vs) v(xbias.p)-v(vddd) v(xbias.vs)-v(vddd) v(xbias.g)-v(vddd) v(xbias.g)-v(xbias.t) v(vddd)-v(xbias.t) v(xbias.vs)-v(xbias.vref) v(xbias.vs)-v(vg2) v(xbias.vref)-v(vg2) v(xbias.vref)-v(xbias.n1) v(xbias.n1)-v(vg2) v(xbias.n1)-v(xbias.ng) v(xbias.n1) v(xbias.ng) v(vg2)-v(enb) v(vg2) v(vg2)-v(xbias.ng2) v(xbias.ng2) v(enb)
  let d = vecmax(abs($pr))
  if d > hv
    let hv = d
    set hvpair = $pr
  end
end
let lv = 0
foreach pr v(xbias.eni)-v(en) v(xbias.eni)-v(vddd) v(xbias.eni) v(en)-v(vddd) v(en) v(vddd) v(xbias.enp)-v(xbias.eni) v(xbias.enp)-v(vddd) v(xbias.enp) v(enb)-v(xbias.enp) v(enb)-v(vddd) v(enb) v(xbias.t)-v(xbias.enp) v(xbias.t)-v(vddd) v(xbias.t)
  let d = vecmax(abs($pr))
  if d > lv
    let lv = d
    set lvpair = $pr
  end
end
echo "hv_max_v = $&hv"
echo "lv_max_v = $&lv"
echo "worst hv pair $hvpair, lv pair $lvpair"
.endc
.end
