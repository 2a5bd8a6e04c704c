# Typical sheet, contact and via resistances and the current ratings per cut (11 years at 105 C) are those of the
# process specification (SG13G2 Process Specification, sections Resistances, Contact & Via Resistances and
# Maximum Current Densities). It gives no sheet for salicided Activ, so salicided GatPoly's stands in for it.
set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011 activ 7.0}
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
