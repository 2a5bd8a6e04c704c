rc raw case
vpa vin 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
r1 vin out 1k
c1 out 0 1p
.control
set num_threads=1
op
tran 0.2n 20n
write rc_binary.raw v(out) v(vin) i(vpa)
write rc_two_plots.raw op1.all tran1.all
set filetype=ascii
write rc_ascii.raw v(out) v(vin) i(vpa)
.endc
.end
