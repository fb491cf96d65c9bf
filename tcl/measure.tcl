# Figures computed from simulated sweeps.  Pure procedures (no tools): the
# benches and signoff use them, and the tests hold them against ngspice's own
# .meas results and against hand-made unequal sweeps.

namespace eval clasp::measure {}

# numbers: every element must be a finite number; anything else is an
# unparsed value and fails (never read as zero).
proc clasp::measure::numbers {what values} {
    if {[llength $values] == 0} { clasp::gate_fail "$what: no values" }
    foreach v $values {
        if {![string is double -strict $v] || [string match -nocase *nan* $v]
            || [string match -nocase *inf* $v]} {
            clasp::gate_fail "$what: unparsed value '$v'"
        }
    }
    return $values
}

proc clasp::measure::greatest {values} {
    numbers greatest $values
    set best [lindex $values 0]
    foreach v $values { if {$v > $best} { set best $v } }
    return $best
}

proc clasp::measure::least {values} {
    numbers least $values
    set best [lindex $values 0]
    foreach v $values { if {$v < $best} { set best $v } }
    return $best
}

# value_at: linear interpolation of ys at x over a sweep xs given in any
# order (ascending or descending); x must lie within the sweep.
proc clasp::measure::value_at {xs ys x} {
    numbers value_at $xs
    numbers value_at $ys
    if {[llength $xs] != [llength $ys]} { clasp::gate_fail "value_at: [llength $xs] x values but [llength $ys] y values" }
    set pairs {}
    foreach a $xs b $ys { lappend pairs [list $a $b] }
    set pairs [lsort -real -index 0 $pairs]
    set x0 [lindex $pairs 0 0]
    set x1 [lindex $pairs end 0]
    if {$x < $x0 || $x > $x1} { clasp::gate_fail "value_at: $x lies outside the sweep $x0..$x1" }
    for {set i 0} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs $i] xa ya
        if {$xa == $x} { return $ya }
        if {$xa > $x} {
            lassign [lindex $pairs [expr {$i-1}]] xp yp
            return [expr {$yp + ($ya - $yp) * ($x - $xp) / double($xa - $xp)}]
        }
    }
    return [lindex $pairs end 1]
}

# box_tc: box-method temperature coefficient in ppm/degC over the sweep
#   TC = (Vmax - Vmin) / (Vnom * (Tmax - Tmin)) * 1e6
# with Vnom the value at tnom (27 degC), Vmax and Vmin taken over every point
# of the sweep, and Tmax - Tmin the span of the sweep.  The sweep must cover
# tlo..thi (the specification's range); points may come in any order.
proc clasp::measure::box_tc {temps volts {tlo -40} {thi 125} {tnom 27}} {
    numbers box_tc $temps
    numbers box_tc $volts
    if {[llength $temps] != [llength $volts]} {
        clasp::gate_fail "box_tc: [llength $temps] temperatures but [llength $volts] voltages"
    }
    if {[llength $temps] < 3} { clasp::gate_fail "box_tc: only [llength $temps] points" }
    set t0 [least $temps]
    set t1 [greatest $temps]
    if {abs($t0 - $tlo) > 1e-6 || abs($t1 - $thi) > 1e-6} {
        clasp::gate_fail "box_tc: sweep covers $t0..$t1 degC, the specification needs $tlo..$thi"
    }
    set vmax [greatest $volts]
    set vmin [least $volts]
    set vnom [value_at $temps $volts $tnom]
    if {$vnom <= 0} { clasp::gate_fail "box_tc: VREF at $tnom degC is $vnom V" }
    set tc [expr {($vmax - $vmin) / ($vnom * ($t1 - $t0)) * 1e6}]
    return [dict create tc_ppm $tc vmax $vmax vmin $vmin vnom $vnom tmin $t0 tmax $t1]
}

# worst: the worst entry of a dict {item value ...} for a sense: "max" (the
# figure must be at most a limit: the greatest is worst) or "min" (at least a
# limit: the least is worst).  Returns {item value}.
proc clasp::measure::worst {figs sense} {
    if {[dict size $figs] == 0} { clasp::gate_fail "worst: no figures" }
    numbers worst [dict values $figs]
    set wi ""
    set wv ""
    dict for {item v} $figs {
        if {$wi eq ""
            || ($sense eq "max" && $v > $wv)
            || ($sense eq "min" && $v < $wv)} {
            set wi $item
            set wv $v
        }
    }
    if {$sense ni {max min}} { error "worst: bad sense '$sense'" }
    return [list $wi $wv]
}
