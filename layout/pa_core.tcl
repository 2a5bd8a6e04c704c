source [file join [file dirname [info script]] paths.tcl]
# Parameters, in um; the environment overrides them (M2_NG=16 make layout)
proc parameter {name default} {
    if {[info exists ::env($name)]} {return $::env($name)}
    return $default
}
set m1_w [parameter M1_W 80]
set m1_l [parameter M1_L 0.13]
set m1_ng [parameter M1_NG 16]
set m1_m [parameter M1_M 8]
set m2_w [parameter M2_W 70]
set m2_l [parameter M2_L 0.45]
set m2_ng [parameter M2_NG 14]
set m2_m [parameter M2_M 32]
# M2's contacts cover this share of each finger, centred, in percent; shorter D and X columns face each other less
set m2_cover [parameter M2_COVER 40]
set mp_w [parameter MP_W 120]
set mp_ng [parameter MP_NG 24]
set mp_m [parameter MP_M 1]
set mn_w [parameter MN_W 100]
set mn_ng [parameter MN_NG 20]
set mn_m [parameter MN_M 1]
set inverter_l [parameter INVERTER_L 0.13]
set decap_w [parameter DECAP_W 70]
# RN, NISO's feed from VBAT: 510 ohm by the kit's rppd formula, 70 ohm of heads and 260 ohm a square
set rn_w [parameter RN_W 1.0]
set rn_l [parameter RN_L 1.7]
set decap_l [parameter DECAP_L 70]
# rows shared by M1 and M2, and M2 groups in a row, each group with a body tap on both sides
set rows [parameter ROWS 8]
set m2_groups [parameter M2_GROUPS 2]
set bus_width [parameter BUS_WIDTH 10]
set out [parameter LAYOUT_DIR build/layout]

# via cut border, size and space as Magic writes them; via1 to via4 space wider in areas of 1.42 um or more
set via_grid {via1 {0.005 0.19 0.22} via2 {0.005 0.19 0.22} via3 {0.005 0.19 0.22} via4 {0.005 0.19 0.22}
    via5 {0.1 0.42 0.42} via6 {0.5 0.9 1.06}}

# Geometry helpers
proc snap {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}
proc cuts {via w h} {
    lassign [dict get $::via_grid $via] border size space
    if {$via in {via1 via2 via3 via4} && $w >= 1.42 && $h >= 1.42} {set space 0.29}
    set n 1
    foreach d [list $w $h] {
        set k [expr {int(floor(($d - 2 * $border - $size) / ($size + $space) + 1e-6)) + 1}]
        if {$k < 1} {return 0}
        set n [expr {$n * $k}]
    }
    return $n
}
# via areas painted and their cut counts, per net and via layer
set cut_count [dict create]
proc via {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set n [cuts $layer [expr {[snap $x2] - [snap $x1]}] [expr {[snap $y2] - [snap $y1]}]]
    dict incr ::cut_count "$net $layer" $n
}
proc cut_total {net layer} {
    if {[dict exists $::cut_count "$net $layer"]} {return [dict get $::cut_count "$net $layer"]}
    return 0
}
proc label_port {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}
proc fail {message} {
    puts stderr "pa_core: $message"
    exit 1
}

# Fingers and rows
set f2 [expr {double($m2_w) / $m2_ng}]
set f1 [expr {double($m1_w) / $m1_ng}]
set fp [expr {double($mp_w) / $mp_ng}]
set fn [expr {double($mn_w) / $mn_ng}]
foreach {name f} [list M1 $f1 M2 $f2 MP $fp MN $fn] {
    # IHP's PCells break at finger widths off the 10 nm grid
    if {abs($f * 100 - round($f * 100)) > 1e-6} {fail "$name finger width $f um is not a multiple of 10 nm"}
}
set m2_fingers [expr {$m2_ng * $m2_m}]
set m1_fingers [expr {$m1_ng * $m1_m}]
if {$m2_fingers % ($rows * $m2_groups) != 0} {fail "M2's $m2_fingers fingers do not fill $rows rows of $m2_groups groups"}
if {$rows % 2 != 0} {fail "rows must be even, so that X takes the outer stripes"}
if {$m1_fingers % $rows != 0} {fail "M1's $m1_fingers fingers do not fill $rows rows"}
set group_fingers [expr {$m2_fingers / ($rows * $m2_groups)}]
set m1_row_fingers [expr {$m1_fingers / $rows}]
# finger pitch: the gate and twice the kit's 0.19 um from gate to contact centre
set p2 [expr {$m2_l + 0.38}]
set p1 [expr {$m1_l + 0.38}]
set pi_ [expr {$inverter_l + 0.38}]
# M1 and M2 rows share their gate lines, each over the gate contacts of two rows. A line of 0.64 um
# or more keeps the two rows' contacts and poly heads apart by the kit's spaces.
if {$f1 != $f2} {fail "M1 and M2 fingers differ, so their rows cannot share gate lines"}
set f_row $f1
set gate_line [parameter GATE_LINE 0.64]
if {$gate_line < 0.64 && $gate_line != 0.16} {fail "gate line $gate_line um puts two rows' gate contacts or poly too close"}
set pitch [snap [expr {$f_row + 0.28 + $gate_line}]]
# Metal stripe gaps at a row's centre, M2 to M5 and TopMetal1; D and X keep wider ones over M2
set gap 0.24
set gap_top 1.64
set gap_m2 [parameter GAP_M2 1.0]
set gap_upper [parameter GAP_UPPER 2.0]
set gap_top_x [parameter GAP_TOP_X 2.4]
# D and VSS TopMetal1 stripes just tall enough for two rows of TopVia2
set top_d [expr {max($pitch - $gap_top, 3.9)}]

# Cells from the kit's generators
load pa_core -silent
box values 0 0 0 0
proc device {name generator args} {
    magic::gencell sg13g2::$generator $name {*}$args doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    cellname rename $cell pa_core_$name
    return pa_core_$name
}
set mos {m 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0 guard 0}
set cell_m2 [device m2 sg13_hv_nmos w $f2 l $m2_l nf $group_fingers diffcov $m2_cover {*}$mos]
set cell_m1 [device m1 sg13_lv_nmos w $f1 l $m1_l nf $m1_row_fingers {*}$mos]
set cell_mp [device mp sg13_lv_pmos w $fp l $inverter_l nf [expr {$mp_ng * $mp_m}] {*}$mos]
set cell_mn [device mn sg13_lv_nmos w $fn l $inverter_l nf [expr {$mn_ng * $mn_m}] {*}$mos]
# bar 0 keeps the heads' contacts within the kit's rule CntB.h1
set cell_rn [device rn rppd w $rn_w l $rn_l guard 0 bar 0]
# guard 1 would make it a cap_rfcmim
set cell_decap [device decap cap_cmim w $decap_w l $decap_l wmax $decap_w lmax $decap_l guard 0]
proc place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

# Contact columns of a row, from the left
proc columns {x_left fingers p} {
    set list {}
    for {set k 0} {$k <= $fingers} {incr k} {lappend list [expr {$x_left + $k * $p}]}
    return $list
}
# Via1 from a column's Metal1 to the stripe above one half of the row
set column_w 0.26
proc column_via {net x y half f {gap {}}} {
    if {$gap eq {}} {set gap $::gap}
    set inner [expr {$gap / 2 + 0.045}]
    set outer [expr {$f / 2 - 0.085}]
    set w [expr {$::column_w / 2}]
    # Metal1 runs from the contacts to 0.18 um from the gate line, on the via's half only
    if {$half eq "upper"} {
        rect m1 [expr {$x - $w}] $y [expr {$x + $w}] [expr {$y + $f / 2 - 0.04}]
        via $net via1 [expr {$x - 0.1}] [expr {$y + $inner}] [expr {$x + 0.1}] [expr {$y + $outer}]
    } else {
        rect m1 [expr {$x - $w}] [expr {$y - $f / 2 + 0.04}] [expr {$x + $w}] $y
        via $net via1 [expr {$x - 0.1}] [expr {$y - $outer}] [expr {$x + 0.1}] [expr {$y - $inner}]
    }
}
# A body tap beside a row, with via1 under the stripe of its net
proc tap {kind x y half f {gap {}}} {
    set h [expr {$f / 2 - 0.15}]
    lassign [dict get {hv {hvpsd hvpsc} p {psd psc} n {nsd nsc}} $kind] diffusion contact
    rect $diffusion [expr {$x - 0.22}] [expr {$y - $h - 0.07}] [expr {$x + 0.22}] [expr {$y + $h + 0.07}]
    rect $contact [expr {$x - 0.15}] [expr {$y - $h}] [expr {$x + 0.15}] [expr {$y + $h}]
    column_via tap $x $y $half $f $gap
}
# The row's half that a net's stripe covers: stripe s spans the upper half of row s-1 and the lower half of row s
proc half {row net lower_net} {
    if {(($row % 2 == 0) && $net eq $lower_net) || (($row % 2 == 1) && $net ne $lower_net)} {return lower}
    return upper
}

# Gate lines: one below the first row, one between each two rows and one above the last
proc gate_bands {f} {
    global row_y gate_line
    set y [lindex $row_y 0]
    set bands [list [list [expr {$y - $f / 2 - 0.14 - $gate_line}] [expr {$y - $f / 2 - 0.14}]]]
    foreach y $row_y {lappend bands [list [expr {$y + $f / 2 + 0.14}] [expr {$y + $f / 2 + 0.14 + $gate_line}]]}
    return $bands
}

# M2 array in the isolated well
set row_y {}
for {set r 0} {$r < $rows} {incr r} {lappend row_y [expr {$r * $pitch}]}
set y_low [expr {-$pitch / 2.0}]
set y_high [expr {($rows - 0.5) * $pitch}]
set group_width [expr {$group_fingers * $p2}]
set tap_space 0.55
# well box edge to the first tap
set x_well_left 0.0
set x_tap [expr {$x_well_left + 1.745 + 0.22}]
set m2_columns_d {}
set m2_columns_x {}
set x_taps2 [list $x_tap]
set x [expr {$x_tap + 0.22 + $tap_space + 0.15}]
set x_m2_left $x
for {set g 0} {$g < $m2_groups} {incr g} {
    set x_centre [expr {$x + $group_width / 2}]
    foreach y $row_y {place $cell_m2 $x_centre $y}
    set k 0
    foreach c [columns $x $group_fingers $p2] {
        if {$k % 2 == 0} {lappend m2_columns_d $c} else {lappend m2_columns_x $c}
        incr k
    }
    set x_last [expr {$x + $group_width}]
    lappend x_taps2 [expr {$x_last + 0.15 + $tap_space + 0.22}]
    set x [expr {$x_last + 2 * (0.15 + $tap_space + 0.22)}]
}
set x_m2_right $x_last
set x_tap_last [lindex $x_taps2 end]
set x_well_right [expr {$x_tap_last + 0.22 + 1.745}]
set y_well_low [expr {[lindex $row_y 0] - $f2 / 2 - 0.37 - 1.745}]
set y_well_high [expr {[lindex $row_y end] + $f2 / 2 + 0.37 + 1.745}]

for {set r 0} {$r < $rows} {incr r} {
    set y [lindex $row_y $r]
    foreach c $m2_columns_d {column_via D $c $y [half $r D X] $f2 $gap_m2}
    foreach c $m2_columns_x {column_via X2 $c $y [half $r X X] $f2 $gap_m2}
    foreach t $x_taps2 {tap hv $t $y [half $r X X] $f2 $gap_m2}
}
# VG2 spines at both ends of the gate lines, inside the ring's Metal1 and clear of the taps
set x_vg2_left1 [expr {$x_well_left + 0.3}]
set x_vg2_left2 [expr {$x_tap - 0.15 - 0.25}]
set x_vg2_right1 [expr {$x_tap_last + 0.15 + 0.25}]
set x_vg2_right2 [expr {$x_well_right - 0.3}]
set gate_bands2 [gate_bands $f2]
foreach band $gate_bands2 {
    lassign $band y1 y2
    rect m1 $x_vg2_left1 $y1 $x_vg2_right2 $y2
}

# isolated p-well on X, deep n-well and its ring on NISO
rect pwell $x_well_left $y_well_low $x_well_right $y_well_high
box values [snap $x_well_left]um [snap $y_well_low]um [snap $x_well_right]um [snap $y_well_high]um
sg13g2::hvdeep_nwell_draw
# the ring and its diffusion widened, or its thick-oxide band falls short of 0.86 um
set sides [list $x_well_left $y_well_low $x_well_right $y_well_low $x_well_left $y_well_high $x_well_right $y_well_high \
    $x_well_left $y_well_low $x_well_left $y_well_high $x_well_right $y_well_low $x_well_right $y_well_high]
foreach {x1 y1 x2 y2} $sides {
    rect nwell [expr {$x1 - 0.8}] [expr {$y1 - 0.8}] [expr {$x2 + 0.86}] [expr {$y2 + 0.86}]
    rect hvnsd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.21}] [expr {$y2 + 0.21}]
}
label_port NISO m1 [expr {$x_well_left + 2}] [expr {$y_well_low - 0.055}] [expr {$x_well_left + 4}] [expr {$y_well_low + 0.115}]

# M1 array in the substrate
# Between the arrays VG2's right spine reaches over the ring in Metal2 and Metal3, M1's gate spine
# follows, and X crosses both in Metal4 and above.
set x_vg2_right_upper [expr {$x_well_right + 1.2}]
set gate_spine_width [parameter GATE_SPINE 5.0]
set x_spine1 [expr {$x_vg2_right_upper + 0.25}]
set x_spine1_right [expr {$x_spine1 + $gate_spine_width}]
set x_m1_left [expr {$x_spine1_right + 0.6}]
set m1_width [expr {$m1_row_fingers * $p1}]
set x_m1_right [expr {$x_m1_left + $m1_width}]
set m1_columns_s {}
set m1_columns_x {}
set k 0
foreach c [columns $x_m1_left $m1_row_fingers $p1] {
    if {$k % 2 == 0} {lappend m1_columns_s $c} else {lappend m1_columns_x $c}
    incr k
}
set x_tap1 [expr {$x_m1_right + 0.15 + $tap_space + 0.22}]
for {set r 0} {$r < $rows} {incr r} {
    set y [lindex $row_y $r]
    place $cell_m1 [expr {$x_m1_left + $m1_width / 2}] $y
    foreach c $m1_columns_s {column_via VSS $c $y [half $r VSS X] $f1}
    foreach c $m1_columns_x {column_via X1 $c $y [half $r X X] $f1}
    tap p $x_tap1 $y [half $r VSS X] $f1
}
set gate_bands1 [gate_bands $f1]
foreach band $gate_bands1 {
    lassign $band y1 y2
    rect m1 $x_spine1 $y1 [expr {$x_m1_right - 0.15}] $y2
}

# VSS bus beside M1
set x_bus_left [expr {$x_tap1 + 0.22 + 0.5}]
set x_bus_right [expr {$x_bus_left + $bus_width}]

# Stripes: X runs from M2 to M1, D lies over M2 and VSS over M1
proc stripe_span {s gap} {
    global row_y rows pitch
    if {$s == 0} {set y1 [expr {[lindex $row_y 0] - $pitch / 2.0}]} else {set y1 [expr {[lindex $row_y [expr {$s - 1}]] + $gap / 2}]}
    if {$s == $rows} {set y2 [expr {[lindex $row_y end] + $pitch / 2.0}]} else {set y2 [expr {[lindex $row_y $s] - $gap / 2}]}
    return [list $y1 $y2]
}
proc top_span {s gap_top} {
    global row_y rows pitch top_d
    set centre [expr {($s - 0.5) * $pitch}]
    if {$s % 2 == 1} {return [list [expr {$centre - $top_d / 2}] [expr {$centre + $top_d / 2}]]}
    if {$s == 0} {set y1 [expr {-$pitch / 2.0}]} else {set y1 [expr {$centre - $pitch + $top_d / 2 + $gap_top}]}
    if {$s == $rows} {set y2 [expr {($rows - 0.5) * $pitch}]} else {set y2 [expr {$centre + $pitch - $top_d / 2 - $gap_top}]}
    return [list $y1 $y2]
}
set x_stripe2 [expr {$x_tap - 0.15}]
set x_d_end [expr {$x_m2_right + 0.3}]
set x_x_end [expr {$x_bus_left - 0.4}]
set x_x_end_top [expr {$x_bus_left - $gap_top}]
set x_vss_start [expr {$x_m1_left - 0.3}]
set x_d_end_top $x_d_end
set x_xspine1 [expr {$x_d_end + $gap_top}]
set x_xspine2 [expr {$x_vss_start - $gap_top}]
# stripe layers: Metal2, Metal3 to Metal5 with via2 to via4 filled, TopMetal1 on via5
# Metal2 and Metal3 may end short of the upper layers (x2_low), where a spine crosses below.
# Via areas stop short of the bus, since abutting areas get cuts too close at their seam.
proc stack {net x1 x2 m2_span span x2_top top {x1_via {}} {x2_via {}} {x1_low {}} {x2_low {}}} {
    if {$x1_via eq {}} {set x1_via $x1}
    if {$x2_via eq {}} {set x2_via $x2}
    if {$x1_low eq {}} {set x1_low $x1}
    if {$x2_low eq {}} {set x2_low $x2}
    lassign $span y1 y2
    lassign $top y1_top y2_top
    rect m2 $x1_low [lindex $m2_span 0] $x2_low [lindex $m2_span 1]
    rect m3 $x1_low $y1 $x2_low $y2
    foreach layer {m4 m5} {rect $layer $x1 $y1 $x2 $y2}
    set x1_lower [expr {max($x1_via, $x1_low)}]
    set x2_lower [expr {min($x2_via, $x2_low)}]
    foreach layer {via2 via3} {via $net $layer [expr {$x1_lower + 0.05}] [expr {$y1 + 0.05}] [expr {$x2_lower - 0.05}] [expr {$y2 - 0.05}]}
    via $net via4 [expr {$x1_via + 0.05}] [expr {$y1 + 0.05}] [expr {$x2_via - 0.05}] [expr {$y2 - 0.05}]
    if {$y2_top <= $y1_top} return
    rect m6 $x1 $y1_top $x2_top $y2_top
    via $net via5 [expr {$x1_via + 0.32}] [expr {$y1_top + 0.32}] [expr {min($x2_top, $x2_via) - 0.32}] [expr {$y2_top - 0.32}]
}
# X stripes narrow over M2, where D lies beside them, and widen at X's spine. Their Metal2 and Metal3
# stop short of VG2's right spine and M1's gate spine, which X crosses in Metal4 and above.
set x_x_low_end [expr {$x_tap_last + 0.15}]
set x_x_low_start [expr {$x_m1_left - 0.3}]
set x_stripes {}
set x_stripes_m1 {}
set d_stripes {}
set vss_stripes {}
for {set s 0} {$s <= $rows} {incr s} {
    set m2_span [stripe_span $s $gap_m2]
    set span [stripe_span $s $gap_upper]
    set top [top_span $s $gap_top_x]
    # the outer X stripes keep no TopMetal1 over M2 when it would fall below the 1.64 um width
    if {[lindex $top 1] - [lindex $top 0] < 1.64} {set top [lrepeat 2 [lindex $top 0]]}
    if {$s % 2 == 0} {
        stack X2 $x_stripe2 $x_xspine1 $m2_span $span $x_xspine1 $top {} [expr {$x_xspine1 - 0.25}] {} $x_x_low_end
        stack X1 $x_xspine1 $x_x_end [stripe_span $s $gap] [stripe_span $s $gap] $x_x_end_top [top_span $s $gap_top] \
            [expr {$x_xspine1 + 0.25}] {} $x_x_low_start
        lappend x_stripes [list $m2_span $span $top]
        lappend x_stripes_m1 [list [stripe_span $s $gap] [stripe_span $s $gap] [top_span $s $gap_top]]
    } else {
        stack D $x_stripe2 $x_d_end $m2_span $span $x_d_end_top $top
        set span [stripe_span $s $gap]
        stack VSS $x_vss_start $x_bus_left $span $span $x_bus_left [top_span $s $gap_top] {} [expr {$x_bus_left - 0.5}]
        lappend d_stripes [list $m2_span $span $top]
        lappend vss_stripes [list $span $span [top_span $s $gap_top]]
    }
}
# X's spine joins its stripes, which the rows leave apart
foreach layer {m4 m5 m6} {rect $layer $x_xspine1 $y_low $x_xspine2 $y_high}
foreach layer {m2 m3 m4 m5 m6} {rect $layer $x_bus_left $y_low $x_bus_right $y_high}
foreach layer {via2 via3 via4} {via VSS $layer [expr {$x_bus_left + 0.05}] [expr {$y_low + 0.05}] [expr {$x_bus_right - 0.05}] [expr {$y_high - 0.05}]}
via VSS via5 [expr {$x_bus_left + 0.32}] [expr {$y_low + 0.32}] [expr {$x_bus_right - 0.32}] [expr {$y_high - 0.32}]

# TopMetal2 plates: D over M2, VSS over M1 and the bus
set x_plate_d1 $x_well_left
set x_plate_d2 $x_well_right
set x_plate_v1 [expr {$x_well_right + 2.5}]
set x_plate_v2 $x_bus_right
# D's TopMetal2 is a comb of bars over its stripes, since TopMetal2 wider than 30 um needs slits
# bars end midway across the TopMetal1 gap, short of X's TopMetal1
set comb_width 4.0
set x_comb [expr {$x_plate_d1 + $comb_width}]
rect m7 $x_plate_d1 $y_low $x_comb $y_high
set d_bars {}
for {set s 1} {$s < $rows} {incr s 2} {
    set centre [expr {($s - 0.5) * $pitch}]
    set y1 [expr {max($y_low, $centre - $top_d / 2 - $gap_top_x / 2)}]
    set y2 [expr {min($y_high, $centre + $top_d / 2 + $gap_top_x / 2)}]
    rect m7 $x_comb $y1 $x_plate_d2 $y2
    lappend d_bars [list $y1 $y2]
}
rect m7 $x_plate_v1 $y_low $x_plate_v2 $y_high
proc via6_row {net x1 x2 y1 y2} {
    if {$y2 - $y1 >= 1.9 && $x2 - $x1 >= 1.9} {via $net via6 $x1 $y1 $x2 $y2}
}
foreach s $d_stripes {
    lassign [lindex $s 2] y1t y2t
    via6_row D [expr {$x_stripe2}] [expr {$x_d_end_top}] $y1t $y2t
}
foreach s $vss_stripes {
    lassign [lindex $s 2] y1t y2t
    via6_row VSS [expr {max($x_vss_start, $x_plate_v1)}] [expr {$x_bus_left - 0.5}] $y1t $y2t
}
via6_row VSS $x_bus_left $x_bus_right $y_low $y_high
label_port D m7 $x_plate_d1 $y_low $x_comb $y_high
label_port VSS m7 $x_plate_v1 $y_low $x_plate_v2 $y_high
label_port X m6 $x_xspine1 $y_low $x_xspine2 $y_high

# Last driver inverter below M1: MP in its n-well, then MN; drains on the upper stripe, sources on the lower
set f_inv [expr {max($fp, $fn)}]
set y_ring_low [expr {$y_well_low - 0.805}]
set y_inv [expr {$y_ring_low - 2.5 - 0.5 - $f_inv / 2 - 0.37}]
set mp_fingers [expr {$mp_ng * $mp_m}]
set mn_fingers [expr {$mn_ng * $mn_m}]
set x_nwell1 [expr {$x_spine1_right + 0.5}]
set x_ntap1 [expr {$x_nwell1 + 0.5 + 0.22}]
set x_mp_left [expr {$x_ntap1 + 0.22 + $tap_space + 0.15}]
set x_mp_right [expr {$x_mp_left + $mp_fingers * $pi_}]
set x_ntap2 [expr {$x_mp_right + 0.15 + $tap_space + 0.22}]
set x_nwell2 [expr {$x_ntap2 + 0.22 + 0.5}]
set x_mn_left [expr {$x_nwell2 + 0.6 + 0.15}]
set x_mn_right [expr {$x_mn_left + $mn_fingers * $pi_}]
set x_ptap [expr {$x_mn_right + 0.15 + $tap_space + 0.22}]
rect nwell $x_nwell1 [expr {$y_inv - $fp / 2 - 0.87}] $x_nwell2 [expr {$y_inv + $fp / 2 + 0.87}]
place $cell_mp [expr {($x_mp_left + $x_mp_right) / 2}] $y_inv
place $cell_mn [expr {($x_mn_left + $x_mn_right) / 2}] $y_inv
set k 0
foreach c [columns $x_mp_left $mp_fingers $pi_] {
    if {$k % 2 == 0} {column_via VDDD $c $y_inv lower $fp} else {column_via gate_mp $c $y_inv upper $fp}
    incr k
}
set k 0
foreach c [columns $x_mn_left $mn_fingers $pi_] {
    if {$k % 2 == 0} {column_via inverter_VSS $c $y_inv lower $fn} else {column_via gate_mn $c $y_inv upper $fn}
    incr k
}
tap n $x_ntap1 $y_inv lower $fp
tap n $x_ntap2 $y_inv lower $fp
tap p $x_ptap $y_inv lower $fn
# inverter input lines
foreach s {-1 1} {
    set y [expr {$y_inv + $s * ($f_inv / 2 + 0.22)}]
    rect m1 [expr {$x_mp_left}] [expr {$y - 0.08}] $x_mn_right [expr {$y + 0.08}]
}
label_port IN m1 $x_ntap2 [expr {$y_inv + $f_inv / 2 + 0.14}] [expr {$x_ntap2 + 0.5}] [expr {$y_inv + $f_inv / 2 + 0.3}]
# Output stripe in Metal2 to Metal5 over the whole inverter, and M1's gate spine in Metal1 to Metal3 up
# the array, since X crosses above it
set y_out1 [expr {$y_inv + $gap / 2}]
set y_out2 [expr {$y_inv + $f_inv / 2 + 0.35}]
set y_spine1_top [lindex $gate_bands1 end 1]
set x_out_end [expr {$x_ptap + 0.3}]
set out_drawn {}
foreach layer {m2 m3 m4 m5} {
    rect $layer $x_spine1 $y_out1 $x_out_end $y_out2
    lappend out_drawn [list $layer $x_spine1 $x_out_end [expr {$y_out2 - $y_out1}]]
}
foreach layer {m1 m2 m3} {rect $layer $x_spine1 $y_out1 $x_spine1_right $y_spine1_top}
foreach layer {via1 via2} {
    via gate_spine $layer [expr {$x_spine1 + 0.05}] [expr {$y_out2 + 0.3}] [expr {$x_spine1_right - 0.05}] [expr {$y_spine1_top - 0.05}]
}
foreach layer {via1 via2 via3 via4} {
    via gate_out $layer [expr {$x_spine1 + 0.05}] [expr {$y_out1 + 0.05}] [expr {$x_spine1_right - 0.05}] [expr {$y_out2 - 0.05}]
}
foreach layer {via2 via3 via4} {
    via gate_stripe $layer [expr {$x_spine1_right + 0.3}] [expr {$y_out1 + 0.05}] [expr {$x_out_end - 0.05}] [expr {$y_out2 - 0.05}]
}
# supply stripes
rect m2 [expr {$x_ntap1 - 0.3}] [expr {$y_inv - $f_inv / 2 - 0.35}] [expr {$x_ntap2 + 0.3}] [expr {$y_inv - $gap / 2}]
label_port VDDD m2 $x_ntap1 [expr {$y_inv - $f_inv / 2 - 0.35}] $x_ntap2 [expr {$y_inv - $gap / 2}]
# MN's VSS stripe runs on to a riser beyond the output stripe's end, which joins the bus above the
# output stripe and later carries the decaps' returns down to their rows
set riser_width [parameter RISER_W 16.0]
set x_riser1 [expr {$x_out_end + 0.6}]
set x_riser2 [expr {$x_riser1 + $riser_width}]
set y_vss1 [expr {$y_inv - $f_inv / 2 - 0.35}]
set y_vss2 [expr {$y_inv - $gap / 2}]
set y_joint1 [expr {$y_out2 + 0.6}]
set y_joint2 [expr {$y_low + 0.5}]
set vss_drawn {}
foreach layer {m2 m3} {
    rect $layer [expr {$x_mn_left - 0.4}] $y_vss1 $x_riser1 $y_vss2
    lappend vss_drawn [list $layer [expr {$x_mn_left - 0.4}] $x_riser1 [expr {$y_vss2 - $y_vss1}]]
}
via inverter_VSS via2 [expr {$x_mn_left - 0.4}] $y_vss1 [expr {$x_riser1 - 0.3}] $y_vss2
foreach layer {m2 m3 m4 m5} {
    rect $layer $x_riser1 $y_vss1 $x_riser2 $y_joint2
    rect $layer $x_bus_left $y_joint1 $x_riser2 $y_joint2
}
foreach layer {via2 via3 via4} {
    via riser $layer [expr {$x_riser1 + 0.05}] [expr {$y_vss1 + 0.05}] [expr {$x_riser2 - 0.05}] [expr {$y_joint1 - 0.3}]
    via riser $layer [expr {$x_bus_right + 0.3}] [expr {$y_joint1 + 0.05}] [expr {$x_riser2 - 0.05}] [expr {$y_joint2 - 0.05}]
}

# VG2 spines and the bus below M2 that joins them, the spines' Metal1 inside the ring
set y_vg2_top [expr {$y_well_high - 0.3}]
set y_vg2_m1_low [expr {$y_well_low + 0.3}]
set y_bus_top [expr {$y_low - 0.3}]
set y_bus_top_tm1 [expr {$y_low - 1.7}]
set y_bus_low [expr {$y_bus_top_tm1 - 5.0}]
set x_bus_vg2_left [expr {$x_well_left - 2.5}]
rect m1 $x_vg2_left1 $y_vg2_m1_low $x_vg2_right2 [lindex $gate_bands2 0 1]
rect m1 $x_vg2_left1 $y_vg2_m1_low $x_vg2_left2 $y_vg2_top
rect m1 $x_vg2_right1 $y_vg2_m1_low $x_vg2_right2 $y_vg2_top
foreach layer {m2 m3 m4 m5} {rect $layer $x_bus_vg2_left $y_bus_low $x_vg2_right_upper $y_bus_top}
rect m6 $x_bus_vg2_left $y_bus_low $x_vg2_right_upper $y_bus_top_tm1
foreach layer {m2 m3 m4 m5} {rect $layer $x_bus_vg2_left $y_bus_low $x_vg2_left2 $y_vg2_top}
rect m6 $x_bus_vg2_left $y_bus_low [expr {$x_stripe2 - $gap_top}] $y_vg2_top
foreach layer {m2 m3} {rect $layer $x_vg2_right1 $y_bus_low $x_vg2_right_upper $y_vg2_top}
# via areas of the bus and of each spine, kept apart
via VG2_bus via1 [expr {$x_vg2_left1 + 0.05}] [expr {$y_vg2_m1_low + 0.05}] [expr {$x_vg2_right2 - 0.05}] [expr {$y_bus_top - 0.05}]
foreach layer {via2 via3 via4} {
    via VG2_bus $layer [expr {$x_bus_vg2_left + 0.05}] [expr {$y_bus_low + 0.05}] [expr {$x_vg2_right_upper - 0.05}] [expr {$y_bus_top - 0.05}]
}
via VG2_bus via5 [expr {$x_bus_vg2_left + 0.32}] [expr {$y_bus_low + 0.32}] [expr {$x_vg2_right_upper - 0.32}] [expr {$y_bus_top_tm1 - 0.32}]
set y_spine_via [expr {$y_bus_top + 0.3}]
via VG2_left via1 [expr {$x_vg2_left1 + 0.05}] $y_spine_via [expr {$x_vg2_left2 - 0.05}] [expr {$y_vg2_top - 0.05}]
foreach layer {via2 via3 via4} {
    via VG2_left $layer [expr {$x_bus_vg2_left + 0.05}] $y_spine_via [expr {$x_vg2_left2 - 0.05}] [expr {$y_vg2_top - 0.05}]
}
via VG2_left via5 [expr {$x_bus_vg2_left + 0.32}] [expr {$y_bus_top_tm1 + 0.3}] [expr {$x_stripe2 - $gap_top - 0.32}] [expr {$y_vg2_top - 0.32}]
via VG2_right via1 [expr {$x_vg2_right1 + 0.05}] $y_spine_via [expr {$x_vg2_right2 - 0.05}] [expr {$y_vg2_top - 0.05}]
via VG2_right via2 [expr {$x_vg2_right1 + 0.05}] $y_spine_via [expr {$x_vg2_right_upper - 0.05}] [expr {$y_vg2_top - 0.05}]

# Decap tiles: the core takes the first tile of the upper row
# Rows from the top: VDDD's four tiles beside the core (c = 1..4), VG2's four below (c = 0..3) and VDDD's
# fifth, a third row of VG2's three (c = 0..2) and VDDD's sixth (c = 4), and NISO's two above the core and
# the first VDDD tile (c = 0, 1)
select top cell
set core [box values]
set core_x1 [lindex $core 0]
set core_y1 [lindex $core 1]
set core_x2 [lindex $core 2]
set core_y2 [lindex $core 3]
set decap_size [expr {$decap_w + 1.2}]
set tile_gap 3.0
set half_plate [expr {$decap_size / 2}]
set half_top [expr {($decap_w - 0.4) / 2}]
set tiles {{1 2 VDDD} {2 2 VDDD} {3 2 VDDD} {4 2 VDDD} {4 1 VDDD} {4 0 VDDD} {0 1 VG2} {1 1 VG2} {2 1 VG2} {3 1 VG2} {0 0 VG2} {1 0 VG2} {2 0 VG2} {0 3 NISO} {1 3 NISO}}
set y_row1 [expr {min($core_y1, $core_y2 - $decap_size) - $tile_gap - $half_plate}]
set decap_centres {}
foreach tile $tiles {
    lassign $tile c row net
    if {$c == 0} {
        set x [expr {$core_x1 + $half_plate}]
    } else {
        set x [expr {$core_x2 + $tile_gap + ($c - 1) * ($decap_size + $tile_gap) + $half_plate}]
    }
    if {$row == 3} {
        set y [expr {$core_y2 + $tile_gap + $half_plate}]
    } elseif {$row == 2} {set y [expr {$core_y2 - $half_plate}]} else {set y [expr {$y_row1 - (1 - $row) * ($decap_size + $tile_gap)}]}
    place $cell_decap $x $y
    lappend decap_centres [list $c $row $net $x $y]
    dict set tile_at "$c $row" [list $x $y]
}
# Metal wider than 30 um needs slits, so a wide run is drawn as bars of at most 28 um with 2 um between
proc bars {lo hi} {
    set n [expr {int(ceil(($hi - $lo + 2.0) / 30.0))}]
    set width [expr {($hi - $lo - 2.0 * ($n - 1)) / $n}]
    set result {}
    for {set k 0} {$k < $n} {incr k} {
        set a [expr {$lo + $k * ($width + 2.0)}]
        lappend result [list [snap $a] [snap [expr {$a + $width}]]]
    }
    return $result
}
proc bars_width {bars} {
    set sum 0
    foreach bar $bars {set sum [expr {$sum + [lindex $bar 1] - [lindex $bar 0]}]}
    return $sum
}
# Neighbours joined across their whole width, in bars where the join is long: bottom plates (Metal5) all
# to VSS, top plates (TopMetal1) only within a net. Each join is a mesh edge {a b ohm}, half a plate
# on either side and the bars between.
set bottom_edges {}
set top_edges {}
foreach a $decap_centres {
    lassign $a ca ra na xa ya
    foreach b $decap_centres {
        lassign $b cb rb nb xb yb
        set plates [list m5 $half_plate bottom_edges]
        if {$na eq $nb} {lappend plates m6 $half_top top_edges}
        foreach {layer h edges} $plates {
            # the VG2 rows' bottom plates meet in the return column instead
            if {$layer eq "m5" && $ca == 0 && $ra < 2 && $cb == 1 && $rb == $ra} continue
            if {$cb == $ca + 1 && $rb == $ra} {
                set gap_length [expr {$xb - $xa - 2 * $h}]
                set join_bars [expr {$gap_length + 2 > 30 ? [bars [expr {$ya - $h}] [expr {$ya + $h}]] : [list [list [expr {$ya - $h}] [expr {$ya + $h}]]]}]
                foreach bar $join_bars {rect $layer [expr {$xa + $h - 1}] [lindex $bar 0] [expr {$xb - $h + 1}] [lindex $bar 1]}
            } elseif {$cb == $ca && $rb == $ra - 1} {
                set gap_length [expr {$ya - $yb - 2 * $h}]
                set join_bars [list [list [expr {$xa - $h}] [expr {$xa + $h}]]]
                rect $layer [expr {$xa - $h}] [expr {$yb + $h - 1}] [expr {$xa + $h}] [expr {$ya - $h + 1}]
            } else continue
            set squares [expr {1.0 + $gap_length / [bars_width $join_bars]}]
            lappend $edges [list "$ca $ra" "$cb $rb" [expr {[r_sheet $layer] * $squares}]]
        }
    }
}
# VSS's bus joins the first VDDD tile's bottom plate through a strip in Metal2 to Metal5
lassign [dict get $tile_at "1 2"] x_u1 y_u1
set x_strip2 [expr {$x_u1 - $half_plate}]
set strip_bars [bars $y_low $y_high]
foreach bar $strip_bars {
    lassign $bar y1 y2
    foreach layer {m2 m3 m4} {rect $layer [expr {$x_bus_right - 1}] $y1 $x_strip2 $y2}
    rect m5 [expr {$x_bus_right - 1}] $y1 [expr {$x_strip2 + 1}] $y2
    foreach layer {via2 via3 via4} {
        via strip $layer [expr {$x_bus_right + 0.3}] [expr {max($y1, $y_joint2) + 0.3}] [expr {$x_strip2 - 0.05}] [expr {$y2 - 0.05}]
    }
}
set sheet4 [expr {[r_sheet m2] / 4}]
lappend bottom_edges [list "1 2" bus [expr {[r_sheet m5] / 2 + $sheet4 * ($x_strip2 - $x_bus_right) / [bars_width $strip_bars]}]]

# The VG2 rows return to VSS through a column between their first and second tiles, Metal2 to Metal5,
# which rises beside VDDD's stack to the riser
lassign [dict get $tile_at "0 1"] x_c0 y_r1
lassign [dict get $tile_at "1 1"] x_c1
lassign [dict get $tile_at "0 0"] - y_r0
set x_column1 [expr {$x_c0 + $half_plate}]
set x_column2 [expr {$x_c1 - $half_plate}]
set y_column1 [expr {$y_r0 - $half_plate}]
set y_column2 [expr {$y_r1 + $half_plate}]
set x_vddd2 [expr {$x_bus_left - 0.6}]
set x_up1 [expr {$x_vddd2 + 0.5}]
# The rise stops 0.6 um below the inverter's VSS stripe, which it faces in Metal2 and Metal3, the kit's
# space (Mn.f) beside metal wider than 10 um over a run of more than 10 um. The kit's KLayout deck does
# not report a smaller gap here, where both sides are one VSS polygon.
set y_up2 [expr {$y_vss1 - 0.6}]
set column_bars [bars $x_column1 $x_column2]
foreach layer {m2 m3 m4 m5} {
    foreach bar $column_bars {rect $layer [lindex $bar 0] $y_column1 [lindex $bar 1] $y_column2}
    rect $layer $x_up1 [expr {$y_column2 - 1}] $x_riser2 $y_up2
    rect $layer $x_riser1 $y_up2 $x_riser2 [expr {$y_vss1 + 0.5}]
}
foreach layer {via2 via3 via4} {
    foreach bar $column_bars {
        via column $layer [expr {[lindex $bar 0] + 0.05}] [expr {$y_column1 + 0.05}] [expr {[lindex $bar 1] - 0.05}] [expr {$y_column2 - 0.05}]
    }
    via column $layer [expr {$x_up1 + 0.05}] [expr {$y_column2 + 0.3}] [expr {$x_riser2 - 0.05}] [expr {$y_up2 - 0.05}]
}
set column_width [bars_width $column_bars]
set half_column [expr {[r_sheet m5] / 2 + $sheet4 * $column_width / 2 / (2 * $half_plate)}]
foreach {tile node} {"0 1" column1 "1 1" column1 "0 0" column0 "1 0" column0} {
    lappend bottom_edges [list $tile $node $half_column]
}
lappend bottom_edges [list column0 column1 [expr {$sheet4 * ($y_r1 - $y_r0) / $column_width}]]
set up_width [expr {$x_riser2 - $x_up1}]
# up the rise to its top, then up the riser alone to the inverter's VSS stripe
lappend bottom_edges [list column1 riser [expr {$sheet4 * (($y_up2 - $y_r1) / $up_width + ($y_vss1 - $y_up2) / $riser_width)}]]
# Above the riser the joint and the strip are one plate. We count the current up the riser to the joint
# and then across to the bus through a height that spreads at 45 degrees from the joint.
set run_to_bus [expr {($x_riser1 + $x_riser2) / 2 - $x_bus_right}]
set joint_height [expr {min([lindex $strip_bars 0 1] - $y_joint1, $y_joint2 - $y_joint1 + $run_to_bus)}]
proc r_riser {y_from} {
    return [expr {$::sheet4 * (($::y_joint1 - $y_from) / $::riser_width + $::run_to_bus / $::joint_height)}]
}
lappend bottom_edges [list riser bus [r_riser $y_vss1]]
# VG2's bus runs down to the tile below it across the bus's whole width
lassign [dict get $tile_at "0 1"] x y
set x_link1 [expr {max($x_bus_vg2_left, $x - $half_top)}]
set x_link2 [expr {min($x_vg2_right_upper, $x + $half_top)}]
set y_link [expr {$y + $half_top - 1}]
rect m6 $x_link1 $y_link $x_link2 [expr {$y_bus_low + 0.5}]
label_port VG2 m6 $x_link1 $y_link $x_link2 [expr {$y_bus_low + 0.5}]

# VDDD: a via stack over the last inverter's VDDD stripe, which widens down below the inverter, clear of
# the output stripe above and of VSS's Metal3 riser on the right; a TopMetal1 strap joins it to the first
# VDDD tile
set x_vddd1 [expr {$x_ntap1 - 0.3}]
set y_vddd2 [expr {$y_inv - $gap / 2 - 0.3}]
set y_vddd_strap [expr {$y_u1 - $half_top + 1}]
set y_vddd1 $y_vddd_strap
if {$x_vddd1 - $x_link2 < 1.64} {fail "VDDD's strap comes within 1.64 um of VG2's link"}
foreach layer {m2 m3 m4 m5} {rect $layer $x_vddd1 $y_vddd1 $x_vddd2 $y_vddd2}
foreach layer {via2 via3 via4} {
    via VDDD_stack $layer [expr {$x_vddd1 + 0.05}] [expr {$y_vddd1 + 0.05}] [expr {$x_vddd2 - 0.05}] [expr {$y_vddd2 - 0.05}]
}
via VDDD_stack via5 [expr {$x_vddd1 + 0.32}] [expr {$y_vddd1 + 0.32}] [expr {$x_vddd2 - 0.32}] [expr {$y_vddd2 - 0.32}]
rect m6 $x_vddd1 $y_vddd_strap [expr {$x_u1 - $half_top + 1}] $y_vddd2

# NISO: a via stack on the ring's upper side, between VG2's spines and above X's stripes, and a TopMetal1
# strap up to the NISO tile above the core
lassign [dict get $tile_at "0 3"] x_n y_n
set x_ring1 [expr {$x_stripe2 + 0.2}]
set x_ring2 [expr {$x_vg2_right1 - 0.5}]
set y_ring1 [expr {$y_well_high + 0.115}]
set y_ring2 [expr {$y_ring1 + 2.2}]
set y_ring_top [expr {$y_high + 1.7}]
rect m1 $x_ring1 $y_ring1 $x_ring2 $y_ring2
foreach layer {m2 m3 m4 m5} {rect $layer $x_ring1 [expr {$y_ring1 + 0.1}] $x_ring2 $y_ring2}
foreach layer {via1 via2 via3 via4} {
    via NISO_stack $layer [expr {$x_ring1 + 0.05}] [expr {$y_ring1 + 0.15}] [expr {$x_ring2 - 0.05}] [expr {$y_ring2 - 0.05}]
}
via NISO_stack via5 [expr {$x_ring1 + 0.32}] [expr {$y_ring_top + 0.32}] [expr {$x_ring2 - 0.32}] [expr {$y_ring2 - 0.32}]
rect m6 $x_ring1 $y_ring_top $x_ring2 [expr {$y_n - $half_top + 1}]
# the NISO tiles' bottom plates reach VSS through the first VDDD tile's, by the joins above

# RN beside the second NISO tile, upright: its upper head joins the tile's top plate through a via stack
# and a TopMetal1 strap, its lower head carries the VBAT port on Metal2
lassign [dict get $tile_at "1 3"] x_n2 y_n2
set x_rn [expr {$x_n2 + $half_plate + 6}]
set y_rn [expr {$y_n2 - 5}]
place $cell_rn $x_rn $y_rn
set y_rn_stack1 [expr {$y_rn + 2}]
set y_rn_stack2 [expr {$y_rn_stack1 + 3}]
rect m2 [expr {$x_rn - 0.43}] [expr {$y_rn + 0.9}] [expr {$x_rn + 0.43}] [expr {$y_rn_stack1 + 0.5}]
foreach layer {m2 m3 m4 m5} {rect $layer [expr {$x_rn - 1.5}] $y_rn_stack1 [expr {$x_rn + 1.5}] $y_rn_stack2}
foreach layer {via2 via3 via4} {
    via NISO_rn $layer [expr {$x_rn - 1.45}] [expr {$y_rn_stack1 + 0.05}] [expr {$x_rn + 1.45}] [expr {$y_rn_stack2 - 0.05}]
}
via NISO_rn via5 [expr {$x_rn - 1.18}] [expr {$y_rn_stack1 + 0.32}] [expr {$x_rn + 1.18}] [expr {$y_rn_stack2 - 0.32}]
rect m6 [expr {$x_n2 + $half_top - 1}] $y_rn_stack1 [expr {$x_rn + 1.5}] [expr {$y_rn_stack2 + 5}]
rect m2 [expr {$x_rn - 1}] [expr {$y_rn - 4}] [expr {$x_rn + 1}] [expr {$y_rn - 0.95}]
label_port VBAT m2 [expr {$x_rn - 1}] [expr {$y_rn - 4}] [expr {$x_rn + 1}] [expr {$y_rn - 2}]

# PATH RESISTANCE
# rms current of each path in mA, read through the netlist's path resistors in the pa bench at ff_hot
set path_current_ma {drain 42.9 source_m2 38.9 drain_m1 41.4 source_m1 41.9 vg2 26.6 gate 10.5
    inverter_vddd 9.5 inverter_vss 11.0}
set path_limit_ohm {switch_path_ohm {switch path} 0.15 vg2_loop_ohm {vg2 path with its return} 0.3 gate_path_ohm {gate path} 1.0}

# Each part is a series resistance for the path's whole current. A part that carries a share q of it
# counts q^2 of its own resistance, and its cuts carry q of the current.
set parts {}
set cut_groups {}
proc part {path name ohm {kind {}} {count 0} {share 1.0}} {
    dict lappend ::parts $path [list $name $ohm]
    if {$kind ne {}} {lappend ::cut_groups [list $path $name $kind $count $share]}
}
proc cut_part {path name nets layer {share 1.0}} {
    set n 0
    foreach net $nets {incr n [cut_total $net $layer]}
    if {$n == 0} {fail "no $layer cuts on $nets"}
    part $path $name [expr {$share ** 2 * [dict get $::cut_ohm $layer] / $n}] $layer $n $share
}
proc contact_part {path name kind count} {
    part $path $name [expr {[dict get $::cut_ohm $kind] / $count}] $kind $count
}
# span of a column's via1 cuts
proc cut_span {f gap} {return [list [expr {$gap / 2 + 0.05}] [expr {$f / 2 - 0.09}]]}
# conductance per um of stripe stacks on one layer, or on several
proc g_layer {stripes layer} {
    set g 0
    set k [dict get {m2 0 m3 1 m4 1 m5 1 m6 2} $layer]
    foreach s $stripes {
        lassign [lindex $s $k] y1 y2
        set g [expr {$g + ($y2 - $y1) / [r_sheet $layer]}]
    }
    return $g
}
proc g_stack {stripes {layers {m2 m3 m4 m5 m6}}} {
    set g 0
    foreach layer $layers {set g [expr {$g + [g_layer $stripes $layer]}]}
    return $g
}
set band_shares {}
for {set k 0} {$k <= $rows} {incr k} {lappend band_shares [expr {($k == 0 || $k == $rows ? 0.5 : 1.0) / $rows}]}

# Switch path: D's port to M2's drains
set g_bars 0
foreach bar $d_bars {lassign $bar y1 y2; set g_bars [expr {$g_bars + ($y2 - $y1) / [r_sheet m7]}]}
part drain "comb" [expr {($x_plate_d2 - $x_comb) / 3 / $g_bars}]
foreach layer {via6 via5 via4 via3 via2 via1} {cut_part drain $layer D $layer}
set m2_d_columns [expr {[llength $m2_columns_d] * $rows}]
set m2_x_columns [expr {[llength $m2_columns_x] * $rows}]
set column2 [list [contacts $f2 $m2_cover] {*}[cut_span $f2 $gap_m2]]
part drain "columns" [r_columns {*}$column2 $m2_d_columns $column_w]
contact_part drain "contacts" cont_activ [expr {[contact_count $f2 $m2_cover] * $m2_d_columns}]
part drain "diffusion" [r_diffusion $f2 $m2_cover [expr {$p2 - $m2_l}] $m2_d_columns]

# M2's sources to X's port, on the spine between the arrays; X leaves M2 in Metal4 and above
part source_m2 "diffusion" [r_diffusion $f2 $m2_cover [expr {$p2 - $m2_l}] $m2_x_columns]
contact_part source_m2 "contacts" cont_activ [expr {[contact_count $f2 $m2_cover] * $m2_x_columns}]
part source_m2 "columns" [r_columns {*}$column2 $m2_x_columns $column_w]
cut_part source_m2 "via1" X2 via1
set g_upper [g_stack $x_stripes {m4 m5 m6}]
cut_part source_m2 "via2" X2 via2
cut_part source_m2 "via3" X2 via3
cut_part source_m2 "via4" X2 via4 [expr {[g_stack $x_stripes {m5 m6}] / $g_upper}]
cut_part source_m2 "via5" X2 via5 [expr {[g_layer $x_stripes m6] / $g_upper}]
set x_port [expr {($x_xspine1 + $x_xspine2) / 2}]
part source_m2 "stripes" [expr {($x_m2_right - $x_m2_left) / 3 / [g_stack $x_stripes] + ($x_port - $x_m2_right) / $g_upper}]

# X's port to M1's drains
set g_upper1 [g_stack $x_stripes_m1 {m4 m5 m6}]
part drain_m1 "stripes" [expr {($x_m1_left - $x_port) / $g_upper1 + $m1_width / 3 / [g_stack $x_stripes_m1]}]
cut_part drain_m1 "via5" X1 via5 [expr {[g_layer $x_stripes_m1 m6] / $g_upper1}]
cut_part drain_m1 "via4" X1 via4 [expr {[g_stack $x_stripes_m1 {m5 m6}] / $g_upper1}]
cut_part drain_m1 "via3" X1 via3
cut_part drain_m1 "via2" X1 via2
cut_part drain_m1 "via1" X1 via1
set m1_x_columns [expr {[llength $m1_columns_x] * $rows}]
set m1_s_columns [expr {[llength $m1_columns_s] * $rows}]
set column1 [list [contacts $f1 100] {*}[cut_span $f1 $gap]]
part drain_m1 "columns" [r_columns {*}$column1 $m1_x_columns $column_w]
contact_part drain_m1 "contacts" cont_activ [expr {[contact_count $f1 100] * $m1_x_columns}]
part drain_m1 "diffusion" [r_diffusion $f1 100 [expr {$p1 - $m1_l}] $m1_x_columns]

# M1's sources to VSS's port
part source_m1 "diffusion" [r_diffusion $f1 100 [expr {$p1 - $m1_l}] $m1_s_columns]
contact_part source_m1 "contacts" cont_activ [expr {[contact_count $f1 100] * $m1_s_columns}]
part source_m1 "columns" [r_columns {*}$column1 $m1_s_columns $column_w]
foreach layer {via1 via2 via3 via4 via5 via6} {cut_part source_m1 $layer VSS $layer}
part source_m1 "plate" [expr {[r_sheet m7] * ($x_plate_v2 - $x_plate_v1) / (3 * ($y_high - $y_low))}]

# VG2: the decap's plate down the link, along the bus to both spines, up the spines and along the gate lines
set plate_top [expr {$y_link + 1}]
part vg2 "link" [expr {[r_sheet m6] * ($y_bus_low - $plate_top) / ($x_link2 - $x_link1)}]
foreach layer {via5 via4 via3 via2} {cut_part vg2 "bus $layer" VG2_bus $layer}
set g_bus 0
foreach layer {m2 m3 m4 m5} {set g_bus [expr {$g_bus + ($y_bus_top - $y_bus_low) / [r_sheet $layer]}]}
part vg2 "bus" [expr {($x_vg2_right_upper - $x_bus_vg2_left) / 12 / $g_bus}]
set g_left [expr {($x_vg2_left2 - $x_vg2_left1) / [r_sheet m1] + 4 * ($x_vg2_left2 - $x_bus_vg2_left) / [r_sheet m2] \
    + ($x_stripe2 - $gap_top - $x_bus_vg2_left) / [r_sheet m6]}]
set g_right [expr {($x_vg2_right2 - $x_vg2_right1) / [r_sheet m1] + 2 * ($x_vg2_right_upper - $x_vg2_right1) / [r_sheet m2]}]
set band_low [lindex $gate_bands2 0 0]
set band_high [lindex $gate_bands2 end 1]
set spine_length [expr {($band_low - $y_bus_top) + ($band_high - $band_low) / 3}]
set r_left [expr {$spine_length / $g_left}]
set r_right [expr {$spine_length / $g_right}]
part vg2 "spines" [expr {$r_left * $r_right / ($r_left + $r_right)}]
# the left spine's share comes down its stack to Metal1
set left_share [expr {$r_right / ($r_left + $r_right)}]
set g_left_m1 [expr {($x_vg2_left2 - $x_vg2_left1) / [r_sheet m1]}]
set g_left_tm1 [expr {($x_stripe2 - $gap_top - $x_bus_vg2_left) / [r_sheet m6]}]
set g_left_layer [expr {($x_vg2_left2 - $x_bus_vg2_left) / [r_sheet m2]}]
foreach {layer above} [list via5 $g_left_tm1 via4 [expr {$g_left_tm1 + $g_left_layer}] \
        via3 [expr {$g_left_tm1 + 2 * $g_left_layer}] via2 [expr {$g_left_tm1 + 3 * $g_left_layer}]] {
    cut_part vg2 "left $layer" VG2_left $layer [expr {$left_share * $above / $g_left}]
}
# the right spine's Metal3 share comes down its via2 cuts
set g_right_m3 [expr {($x_vg2_right_upper - $x_vg2_right1) / [r_sheet m3]}]
cut_part vg2 "right via2" VG2_right via2 [expr {(1 - $left_share) * $g_right_m3 / $g_right}]
# the gate lines are Metal1 alone, so the whole current reaches them through one of VG2's via1 cuts
cut_part vg2 "via1" {VG2_bus VG2_left VG2_right} via1
set band_ohm [expr {[r_sheet m1] * ($x_vg2_right2 - $x_vg2_left1) / $gate_line}]
part vg2 "gate lines" [r_lines $band_ohm $band_shares 2]
contact_part vg2 "gate contacts" cont_poly [expr {2 * $m2_fingers}]
part vg2 "poly fingers" [expr {[r_sheet poly] * $f2 / $m2_l / 12 / $m2_fingers}]

# M1's gate: the last inverter's drains along the output stripe, up the spine and along the gate lines
set mn_columns [expr {$mn_fingers / 2}]
set column_inverter [list [contacts $fn 100] {*}[cut_span $fn $gap]]
# MP and MN drive the gate in turn, so the smaller drain count takes the whole current
contact_part gate "drain contacts" cont_activ [expr {[contact_count $fn 100] * $mn_columns}]
part gate "drain columns" [r_columns {*}$column_inverter $mn_columns $column_w]
cut_part gate "drain via1" gate_mn via1
# The drains feed the stripe evenly over MN and it drains into the spine; its Metal4 and Metal5 come
# down to the spine's Metal3 through the spine's cuts.
set out_height [expr {$y_out2 - $y_out1}]
set out_pieces [line_pieces $out_drawn $x_spine1_right $x_mn_right]
part gate "output stripe" [r_fed $out_pieces [expr {$x_mn_left - $x_spine1_right}] [expr {$x_mn_right - $x_spine1_right}]]
set g_out [lindex $out_pieces 0 2]
set g_out45 [expr {$out_height / [r_sheet m4] + $out_height / [r_sheet m5]}]
cut_part gate "spine via4" gate_out via4 [expr {$out_height / [r_sheet m5] / $g_out}]
cut_part gate "spine via3" gate_out via3 [expr {$g_out45 / $g_out}]
cut_part gate "spine via1" gate_spine via1 [expr {1 - ($gate_spine_width / [r_sheet m1]) / ($gate_spine_width / [r_sheet m1] + 2 * $gate_spine_width / [r_sheet m2])}]
set g_spine1 [expr {$gate_spine_width / [r_sheet m1] + 2 * $gate_spine_width / [r_sheet m2]}]
set band1_low [lindex $gate_bands1 0 0]
set band1_high [lindex $gate_bands1 end 1]
part gate "spine" [expr {(($band1_low - $y_out2) + ($band1_high - $band1_low) / 3) / $g_spine1}]
part gate "gate lines" [r_lines [expr {[r_sheet m1] * ($x_m1_right - $x_spine1_right) / $gate_line}] $band_shares 1]
contact_part gate "gate contacts" cont_poly [expr {2 * $m1_fingers}]
# each finger is contacted at both ends and charged along its width
part gate "poly fingers" [expr {[r_sheet poly] * $f1 / $m1_l / 12 / $m1_fingers}]

# The last inverter's supplies: VDDD's stripe to MP's sources, MN's sources to VSS's bus
set mp_columns [expr {$mp_fingers / 2 + 1}]
set supply_height [expr {$y_inv - $gap / 2 - ($y_inv - $f_inv / 2 - 0.35)}]
part inverter_vddd "stripe" [expr {[r_sheet m2] * ($x_ntap2 - $x_ntap1 + 0.6) / 3 / $supply_height}]
cut_part inverter_vddd "via1" VDDD via1
part inverter_vddd "columns" [r_columns {*}$column_inverter $mp_columns $column_w]
contact_part inverter_vddd "contacts" cont_activ [expr {[contact_count $fp 100] * $mp_columns}]
set mn_source_columns [expr {$mn_fingers / 2 + 1}]
contact_part inverter_vss "contacts" cont_activ [expr {[contact_count $fn 100] * $mn_source_columns}]
part inverter_vss "columns" [r_columns {*}$column_inverter $mn_source_columns $column_w]
cut_part inverter_vss "via1" inverter_VSS via1
cut_part inverter_vss "via2" inverter_VSS via2 0.5
# MN's sources feed the stripe, which drains right into the riser, and the riser joins the bus above
set vss_mirrored {}
foreach drawn $vss_drawn {
    lassign $drawn layer x1 x2 width
    lappend vss_mirrored [list $layer [expr {$x_riser1 - $x2}] [expr {$x_riser1 - $x1}] $width]
}
part inverter_vss "stripe" [r_fed [line_pieces $vss_mirrored 0 [expr {$x_riser1 - $x_mn_left}]] \
    [expr {$x_riser1 - $x_mn_right}] [expr {$x_riser1 - $x_mn_left}]]
part inverter_vss "riser" [r_riser [expr {($y_vss1 + $y_vss2) / 2}]]
cut_part inverter_vss "riser via3" riser via3 0.5
cut_part inverter_vss "riser via4" riser via4 0.25

# Decap banks: the entry tile's upper plate spread to each tile's, and each tile's lower plate back to
# VSS's bus through the joins, the column and the strip, with an equal share of the current in each tile
set banks {vddd VDDD "1 2" vg2 VG2 "0 1" niso NISO "0 3"}
foreach {bank net entry} $banks {
    set bank_tiles {}
    foreach tile $decap_centres {
        lassign $tile c row tile_net
        if {$tile_net eq $net} {lappend bank_tiles "$c $row"}
    }
    set bank_edges {}
    foreach edge $top_edges {if {[lindex $edge 0] in $bank_tiles} {lappend bank_edges $edge}}
    # the entry tile's own share crosses no join
    set others [lsearch -all -inline -not -exact $bank_tiles $entry]
    set spread 0.0
    if {[llength $others]} {
        set spread [expr {[mesh_mean $bank_edges $others $entry] * [llength $others] / [llength $bank_tiles]}]
    }
    set return [mesh_mean $bottom_edges $bank_tiles bus]
    puts [format "%s_spread_ohm = %.4f\n%s_return_ohm = %.4f" $bank $spread $bank $return]
    dict set bank_ohm ${bank}_return [expr {$spread + $return}]
}

# Report, the netlist's resistors and the limits
set path_ohm {}
dict for {path list} $parts {
    set total 0
    foreach item $list {
        lassign $item name r
        puts [format "path %-14s %-16s %8.2f mohm" $path $name [expr {$r * 1000}]]
        set total [expr {$total + $r}]
    }
    dict set path_ohm $path $total
}
foreach group $cut_groups {
    lassign $group path name kind count share
    set per_cut [expr {$share * [dict get $path_current_ma $path] / $count}]
    set rating [dict get $cut_rating_ma $kind]
    puts [format "cut  %-14s %-16s %6d cuts %6.3f mA each, %.1f rated" $path $name $count $per_cut $rating]
    if {$per_cut > $rating} {lappend overloaded "$path $name"}
}
set figures [list switch_path_ohm [expr {[dict get $path_ohm drain] + [dict get $path_ohm source_m2] \
    + [dict get $path_ohm drain_m1] + [dict get $path_ohm source_m1]}] vg2_path_ohm [dict get $path_ohm vg2] \
    gate_path_ohm [dict get $path_ohm gate] inverter_vddd_ohm [dict get $path_ohm inverter_vddd] \
    inverter_vss_ohm [dict get $path_ohm inverter_vss]]
foreach {name value} $figures {puts [format "%s = %.4f" $name $value]}
# The decap straps: the first VDDD tile's plate edge to the VDDD stripe, and the NISO tile's plate edge
# down the strap to the ring's Metal1
set r_vddd [expr {[r_sheet m6] * ($x_u1 - $half_top - ($x_vddd1 + $x_vddd2) / 2) / ($y_vddd2 - $y_vddd_strap)}]
foreach layer {via5 via4 via3 via2} {set r_vddd [expr {$r_vddd + [dict get $cut_ohm $layer] / [cut_total VDDD_stack $layer]}]}
set niso_squares [expr {($y_n - $half_top - $y_ring2) / ($x_ring2 - $x_ring1)}]
set r_niso [expr {[r_sheet m6] * $niso_squares}]
foreach layer {via5 via4 via3 via2 via1} {set r_niso [expr {$r_niso + [dict get $cut_ohm $layer] / [cut_total NISO_stack $layer]}]}
puts [format "vddd_decap_strap_ohm = %.4f\nniso_decap_strap_ohm = %.4f" $r_vddd $r_niso]
dict set path_ohm vddd_decap $r_vddd
dict set path_ohm niso_decap $r_niso
# RN's strap: the second NISO tile's plate edge along TopMetal1 to the stack, down its cuts and along
# the Metal2 strip to RN's upper head
set r_rn [expr {[r_sheet m6] * ($x_rn - ($x_n2 + $half_top)) / ($y_rn_stack2 + 5 - $y_rn_stack1) \
    + [r_sheet m2] * ($y_rn_stack1 - ($y_rn + 0.9)) / 0.86}]
foreach layer {via5 via4 via3 via2} {set r_rn [expr {$r_rn + [dict get $cut_ohm $layer] / [cut_total NISO_rn $layer]}]}
puts [format "rn_strap_ohm = %.4f" $r_rn]
dict set path_ohm rn_strap $r_rn
dict for {name ohm} $bank_ohm {dict set path_ohm $name $ohm}
set vg2_loop [expr {[dict get $path_ohm vg2] + [dict get $bank_ohm vg2_return]}]
puts [format "vg2_loop_ohm = %.4f" $vg2_loop]
lappend figures vg2_loop_ohm $vg2_loop
file mkdir $out
set file [open $out/pa_core_paths.txt w]
puts $file "# written by layout/pa_core.tcl from the drawn geometry; ohm, typical"
dict for {path total} $path_ohm {puts $file [format "%s %.5f" $path $total]}
close $file

# Size
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "area_um2 = %.0f (%.1f x %.1f um)" [expr {($x2 - $x1) * ($y2 - $y1)}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
set well_w [format %.2f [expr {$x_well_right - $x_well_left}]]
set well_l [format %.2f [expr {$y_well_high - $y_well_low}]]
puts "isolated_well_w_um = $well_w"
puts "isolated_well_l_um = $well_l"
# Magic extracts no well junction, so the top level and the core's block bench carry the well's size.
foreach {file pattern} {netlist/belpae.spice {isolbox l=([0-9.]+)u w=([0-9.]+)u}
        benches/blocks/core.sp {well_l=([0-9.]+)u well_w=([0-9.]+)u}} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp $pattern $text -> l w] || $l != $well_l || $w != $well_w} {
        fail "$file does not carry the drawn well of $well_l by $well_w um"
    }
}

# Write
file mkdir $out
set here [pwd]
cd $out
save pa_core
cellname delete "(UNNAMED)"
writeall force
gds write pa_core
cd $here
# A path above its limit fails the build unless signoff/pending lists its figure with the reason.
set pending {}
if {[file exists signoff/pending]} {
    set file [open signoff/pending]
    foreach line [split [read $file] "\n"] {lappend pending [lindex [split [string trim $line]] 0]}
    close $file
}
foreach {name label limit} $path_limit_ohm {
    set value [dict get $figures $name]
    if {$value < $limit} continue
    if {$name in $pending} {
        puts [format "%s %.3f ohm is above its %.2f ohm limit, listed in signoff/pending" $name $value $limit]
    } else {
        fail [format "%s %.3f ohm, %.2f allowed" $label $value $limit]
    }
}
if {[info exists overloaded]} {fail "cuts above their rating at ff_hot: [join $overloaded {, }]"}
quit -noprompt
