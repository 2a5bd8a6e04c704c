bursts' measures on known signals
* HOLDB released to 1.2 V for the first burst, then resting at zero but for two marks of first_v at
* first_at and second_v at second_at, which the test sets. The window opens at 400 ns.
.param first_v = 0 first_at = 410n second_v = 0 second_at = 430n
vholdb xdut.holdb 0 pwl(0 0 10n 0 10.1n 1.2 12n 1.2 12.1n 0 {first_at - 0.5n} 0 {first_at} {first_v}
+ {first_at + 0.5n} 0 {second_at - 0.5n} 0 {second_at} {second_v} {second_at + 0.5n} 0 1u 0)
* VG2 up to 0.7 V after the third burst, X to 0.09 V
vvg2 xdut.vg2 0 pwl(0 0 215n 0 220n 0.7 230n 0)
vx xdut.x 0 pwl(0 0 335n 0 340n 0.09 345n 0)
