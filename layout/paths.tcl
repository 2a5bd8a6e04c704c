# Typical sheet, contact and via resistances and the current ratings per cut (11 years at 105 C) are those of the
# process specification (SG13G2 Process Specification, sections Resistances, Contact & Via Resistances and
# Maximum Current Densities). It gives no sheet for salicided Activ, so salicided GatPoly's stands in for it.
set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011 activ 7.0 poly 7.0}
set cut_ohm {cont_activ 17.0 cont_poly 15.0 via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}
set cut_rating_ma {cont_activ 0.3 cont_poly 0.3 via1 0.4 via2 0.4 via3 0.4 via4 0.4 via5 1.4 via6 10.0}

proc r_sheet {layer} {return [dict get $::sheet $layer]}

# Metal1 columns of a width: contacts over -h..h feed via1 cuts over a..b; the squared current summed along one
proc r_columns {h a b count width} {
    if {$h <= 0 || $b <= $a || $count < 1} {error "column with contacts over +-$h um and cuts over $a to $b um"}
    set steps 1000
    set y0 [expr {min(-$h, $a)}]
    set dy [expr {(max($h, $b) - $y0) / $steps}]
    set sum 0
    for {set i 0} {$i < $steps} {incr i} {
        set y [expr {$y0 + ($i + 0.5) * $dy}]
        set fed [expr {max(0.0, min($y, $h) + $h) / (2 * $h)}]
        set drained [expr {max(0.0, min($y, $b) - $a) / ($b - $a)}]
        set sum [expr {$sum + ($fed - $drained) ** 2 * $dy}]
    }
    return [expr {[r_sheet m1] * $sum / $width / $count}]
}

# half length of a column's contacts, from the kit's generator, and their number
proc contacts {f cover} {return [expr {($f - 0.14) * $cover / 200.0}]}
proc contact_count {f cover} {
    set n [expr {int(floor((2 * [contacts $f $cover] - 0.16) / 0.34 + 1e-6)) + 1}]
    if {$n < 1} {error "no contact fits a $f um finger at $cover percent cover"}
    return $n
}

# Activ beyond a column's contacts carries the channel's current along the finger, from both ends of the span
proc r_diffusion {f cover width count} {
    set a [expr {$f / 2 - [contacts $f $cover]}]
    if {$a < 0 || $width <= 0 || $count < 1} {error "Activ run of $a um in a $f um finger"}
    return [expr {2 * [r_sheet activ] * $a ** 3 / (3 * $f ** 2 * $width) / $count}]
}

# lines drained evenly, fed from one end or from both, with the share of the current that each carries
proc r_lines {ohm shares ends} {
    if {![llength $shares] || $ends ni {1 2}} {error "lines fed from $ends ends with shares {$shares}"}
    set sum 0
    foreach q $shares {set sum [expr {$sum + $q ** 2}]}
    return [expr {$ohm * $sum / ($ends == 2 ? 12.0 : 3.0)}]
}

# A line's pieces between the edges of the layers drawn over it, from x0 to x_end, with each piece's
# conductance per um. Each drawn part is {layer x1 x2 width}.
proc line_pieces {drawn x0 x_end} {
    if {$x_end <= $x0 || ![llength $drawn]} {error "line from $x0 to $x_end um over {$drawn}"}
    set edges [list $x0 $x_end]
    foreach part $drawn {
        if {[llength $part] != 4} {error "drawn part {$part} is not {layer x1 x2 width}"}
        lassign $part layer x1 x2 width
        if {$x2 <= $x1 || $width <= 0} {error "drawn part {$part} has no extent"}
        r_sheet $layer
        foreach x [list $x1 $x2] {if {$x > $x0 && $x < $x_end} {lappend edges $x}}
    }
    set edges [lsort -real -unique $edges]
    set pieces {}
    foreach u [lrange $edges 0 end-1] v [lrange $edges 1 end] {
        set g 0.0
        foreach part $drawn {
            lassign $part layer x1 x2 width
            if {$x1 <= $u && $x2 >= $v} {set g [expr {$g + double($width) / [r_sheet $layer]}]}
        }
        if {$g <= 0} {error "no layer drawn over $u to $v um"}
        lappend pieces [list [expr {$u - $x0}] [expr {$v - $x0}] $g]
    }
    return $pieces
}

# A line of pieces {from to g}, drained at 0 and fed evenly over a..b: the squared share of the
# current that each piece carries, over its conductance
proc r_fed {pieces a b} {
    if {$a < 0 || $b <= $a || ![llength $pieces]} {error "line fed over $a to $b um from pieces {$pieces}"}
    set reach 0.0
    set sum 0.0
    foreach piece $pieces {
        lassign $piece u v g
        if {abs($u - $reach) > 1e-9 || $v <= $u || $g <= 0} {error "piece {$piece} does not follow on at $reach um"}
        set reach $v
        # whole current before the feed
        set v1 [expr {min($v, $a)}]
        if {$v1 > $u} {set sum [expr {$sum + double($v1 - $u) / $g}]}
        # falling share along the feed
        set u2 [expr {max($u, $a)}]
        set v2 [expr {min($v, $b)}]
        if {$v2 > $u2} {
            set sum [expr {$sum + (double($b - $u2) ** 3 - double($b - $v2) ** 3) / (3.0 * ($b - $a) ** 2) / $g}]
        }
    }
    if {$reach < $b - 1e-9} {error "pieces end at $reach um, short of the feed's end at $b um"}
    return $sum
}

# A mesh of resistors {a b ohm} with each source node feeding an equal share of a unit current into the
# ground node: the mean of the sources' voltages, which is the mesh's series resistance for that share
proc mesh_mean {edges sources ground} {
    if {![llength $sources] || ![llength $edges]} {error "mesh of {$edges} fed at {$sources}"}
    set nodes {}
    foreach edge $edges {
        if {[llength $edge] != 3} {error "edge {$edge} is not {a b ohm}"}
        lassign $edge a b ohm
        if {!([string is double -strict $ohm] && $ohm > 0) || $a eq $b} {error "edge {$edge} is no resistor"}
        foreach node [list $a $b] {if {$node ne $ground && $node ni $nodes} {lappend nodes $node}}
    }
    foreach node $sources {if {$node ni $nodes} {error "source $node is on no edge of the mesh"}}
    set n [llength $nodes]
    for {set i 0} {$i < $n} {incr i} {set row($i) [lrepeat [expr {$n + 1}] 0.0]}
    foreach edge $edges {
        lassign $edge a b ohm
        set g [expr {1.0 / $ohm}]
        set i [lsearch -exact $nodes $a]
        set j [lsearch -exact $nodes $b]
        if {$i >= 0} {lset row($i) $i [expr {[lindex $row($i) $i] + $g}]}
        if {$j >= 0} {lset row($j) $j [expr {[lindex $row($j) $j] + $g}]}
        if {$i >= 0 && $j >= 0} {
            lset row($i) $j [expr {[lindex $row($i) $j] - $g}]
            lset row($j) $i [expr {[lindex $row($j) $i] - $g}]
        }
    }
    set share [expr {1.0 / [llength $sources]}]
    foreach node $sources {
        set i [lsearch -exact $nodes $node]
        lset row($i) $n [expr {[lindex $row($i) $n] + $share}]
    }
    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $row($i) $k]) > abs([lindex $row($pivot) $k])} {set pivot $i}
        }
        if {abs([lindex $row($pivot) $k]) < 1e-12} {error "node [lindex $nodes $k] has no path to $ground"}
        set swap $row($k)
        set row($k) $row($pivot)
        set row($pivot) $swap
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {[lindex $row($i) $k] / [lindex $row($k) $k]}]
            if {$f == 0} continue
            for {set j $k} {$j <= $n} {incr j} {lset row($i) $j [expr {[lindex $row($i) $j] - $f * [lindex $row($k) $j]}]}
        }
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $row($i) $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {set sum [expr {$sum - [lindex $row($i) $j] * $v($j)}]}
        set v($i) [expr {$sum / [lindex $row($i) $i]}]
    }
    set mean 0.0
    foreach node $sources {set mean [expr {$mean + $share * $v([lsearch -exact $nodes $node])}]}
    return $mean
}
