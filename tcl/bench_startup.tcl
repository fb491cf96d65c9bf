# The start-up bench (xschem/tb_startup.sch): at row 5's supply (1.0 V) and
# each of its temperatures (-40 and 125 degC), one ngspice process per
# corner and temperature.  Each run holds, in one deck:
#   a. the equilibrium proof: a copy of the cell (held.spice, written here
#      from the cell's netlist) on its own supply at 1.0 V with every node
#      but VDD and VSS (VREF and each internal node) held at 0 V by a source
#      vhold_N.  The all-zero state is an equilibrium when every holding
#      source carries less than clasp::spec::equilibrium_fraction of the
#      cell's operating supply current; the greatest is printed;
#   b. the final value: a second copy on a DC supply of 1.0 V (xop), read
#      from the .op: VREF, the operating supply current and the drain
#      current of each transistor (the least is printed: the least branch
#      current at 1.0 V and that temperature; start-up transistors, named
#      MS..., are left out: they are off once the cell runs; so are MOS
#      capacitors (drain on source).  An extracted netlist names its
#      devices X0, X1, ...: there only the MOS capacitors are left out, and
#      the column may show an off start-up transistor);
#   c. the transient: x1 with VDD ramped from 0 to 1.0 V in row 5's ramp
#      (10 us), run to clasp::spec::startup_stop (400 us).  It starts from
#      the .op at VDD = 0, in which every node is at 0 V (read from the .op
#      and checked: no initial condition is forced).  The start-up time is
#      the time, from the start of the ramp, after which VREF stays within
#      row 5's band (1 %) of the final value of b; a VREF outside the band at
#      the end of the transient "does not start": a miss, never a number.
# Row 5 at a corner is the later of the two temperatures' times ("does not
# start" if either does not).  ngspice's own .meas (WHEN |VREF - final| =
# band, CROSS=LAST) is kept beside each time for the tests.
#
#   tclsh clasp.tcl bench <rival> startup ?-corners ...? ?-tmax 0.5u?

namespace eval clasp::bench::startup {}

proc clasp::bench::startup::options {} {
    return { {tmax.arg 0.5e-6 "largest transient time step, s"} }
}

proc clasp::bench::startup::params {opts} {
    set tmax [dict get $opts tmax]
    if {[catch {clasp::lvs::spice_number -tmax $tmax} t] || ![string is double -strict $t]} {
        clasp::usage_error "bad -tmax '$tmax' (a time in s, e.g. 0.5u)"
    }
    clasp::number -tmax $t 1e-9 5e-6
    set r [clasp::spec::row 5]
    return [dict create tmax $t vdd [dict get $r supply] temps [dict get $r temps] \
        ramp [dict get $r ramp] settle [dict get $r settle] stop $clasp::spec::startup_stop \
        run " -tmax $tmax"]
}

# job name of a corner and temperature: tt_m40, tt_125
proc clasp::bench::startup::job {corner temp} {
    return "${corner}_[string map {- m} $temp]"
}

# card_nodes: the nodes of one card of a cell's body; "" for a control card
# (.param and the like).  A card of a kind it cannot read fails.
proc clasp::bench::startup::card_nodes {card subs} {
    set w [clasp::lvs::card_words $card]
    set first [string tolower [string index [lindex $w 0] 0]]
    switch -- $first {
        . { return "" }
        x {
            lassign [clasp::lvs::instance $card] name nodes ref
            foreach s [dict keys $subs] {
                if {[string equal -nocase $s $ref]} {
                    clasp::gate_fail "equilibrium proof: instance $name is a sub-cell ($ref) of the netlist: the nodes inside it cannot be held; give a flat cell"
                }
            }
            return $nodes
        }
        m - e - g { set n 4 }
        r - c - l - d - v - i - f - h - b { set n 2 }
        default { clasp::gate_fail "equilibrium proof: unparsed card '$card'" }
    }
    if {[llength $w] < $n + 1} { clasp::gate_fail "equilibrium proof: card with too few nodes '$card'" }
    return [lrange $w 1 $n]
}

# held_nodes: the nodes of the cell to hold at 0 V: VREF first, then every
# internal node (every node but the ports and the global ground 0), in the
# order of first use.
proc clasp::bench::startup::held_nodes {sub subs} {
    set ports [dict get $sub ports]
    set held [list [lindex $ports 1]]
    foreach card [dict get $sub cards] {
        foreach n [card_nodes $card $subs] {
            if {$n eq "0"} continue
            set known 0
            foreach p [concat $ports $held] { if {[string equal -nocase $p $n]} { set known 1 } }
            if {!$known} { lappend held $n }
        }
    }
    return $held
}

# held_spice: the held copy for the equilibrium proof: .subckt dut_held with
# the cell's ports and its internal nodes as ports, the cell's own cards
# unchanged, one instance on vdd_held and one source of 0 V per held node.
proc clasp::bench::startup::held_spice {cell dut} {
    set sub [clasp::bench::check_cell $cell $dut]
    set subs [clasp::lvs::subckts [clasp::read_file $dut]]
    set held [held_nodes $sub $subs]
    lassign [dict get $sub ports] pvdd pvref pvss
    set internal [lrange $held 1 end]
    set out "* equilibrium proof: cell $cell with every node but VDD and VSS held at 0 V\n"
    append out "* held nodes: hold_1 = $pvref"
    set i 1
    foreach n $internal { append out ", hold_[incr i] = $n" }
    append out "\n.subckt dut_held $pvdd $pvref $pvss [join $internal { }]\n"
    foreach card [dict get $sub cards] { append out "$card\n" }
    append out ".ends dut_held\n"
    set nodes {}
    for {set k 1} {$k <= [llength $held]} {incr k} { lappend nodes hold_$k }
    append out "xheld vdd_held hold_1 0 [join [lrange $nodes 1 end] { }] dut_held\n"
    append out "vdd_held vdd_held 0 dc {vdd_final}\n"
    foreach n $nodes { append out "v$n $n 0 dc 0\n" }
    # the drain current of each transistor of the free copy at vdd_final
    # (xop), for the least branch current; kept beside every other vector
    set vecs {}
    foreach card [dict get $sub cards] {
        if {[string tolower [string index $card 0]] ne "x"} continue
        lassign [clasp::lvs::instance $card] name nodes ref
        # a start-up device (named MS..., as the thesis names its start-up
        # circuit MS1-MS3) is off by design once the cell runs: its
        # current is leakage and no figure rests on it, so it is left out
        # a transistor with its drain on its source (a MOS capacitor)
        # carries no branch current either
        if {[string match -nocase sky130_fd_pr__?fet_01v8 $ref] && ![string match -nocase xms* $name]
            && ![string equal -nocase [lindex $nodes 0] [lindex $nodes 2]]} {
            lappend vecs "@m.xop.xcell.[string tolower $name].m[string tolower $ref]\[id\]"
        }
    }
    if {[llength $vecs]} { append out ".save all [join $vecs { }]\n" }
    return [list $out $held $vecs]
}

proc clasp::bench::startup::run {rival cell dut corners outdir params run} {
    lassign [held_spice $cell $dut] held_text held devices
    set jobs {}
    foreach c $corners {
        foreach t [dict get $params temps] {
            set p [dict create vdd_final [dict get $params vdd] tramp [dict get $params ramp] \
                tran_step [expr {[dict get $params tmax] / 5.0}] tran_stop [dict get $params stop] \
                tran_max [dict get $params tmax] settle [dict get $params settle]]
            lappend jobs [list [job $c $t] $c [dict create bench.spice ".temp $t\n[clasp::bench::spice_params $p]" \
                held.spice $held_text]]
        }
    }
    set codes [clasp::bench::run_parallel [clasp::bench::prepare_jobs startup $cell $dut $outdir $jobs]]
    set figs [dict create]
    foreach c $corners {
        set temps [dict create]
        foreach t [dict get $params temps] {
            set j [job $c $t]
            dict set temps $t [run_figures [file join $outdir $j] [dict get $codes $j] $params [llength $held] "$c, $t C" $devices]
        }
        dict set figs $c [dict create temps $temps time [latest $temps]]
    }
    set rows [dict create]
    foreach c $corners { dict set rows 5 $c [dict get $figs $c time] }
    set res [dict create rival $rival cell $cell bench startup corners $corners figures $figs \
        rows $rows run $run date [clasp::today] dut $dut params $params held $held devices $devices]
    write_csv [file join $outdir figures.csv] $res
    clasp::write_file [file join $outdir startup.md] [table_md $res]
    return $res
}

# latest: row 5's figure at one corner from its temperatures' figures: "does
# not start" when any temperature does not start, else the greatest time.
proc clasp::bench::startup::latest {temps} {
    set times [dict create]
    dict for {t f} $temps { dict set times $t [dict get $f time] }
    return [lindex [clasp::spec::worst_of 5 $times] 1]
}

# read_op: op_all.txt (ngspice `print all` after the .op): dict name ->
# value; every line must be "name = number".
proc clasp::bench::startup::read_op {path} {
    set out [dict create]
    set n 0
    foreach line [split [string trim [clasp::read_file $path]] \n] {
        incr n
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> k v]
            || ![string is double -strict $v] || [string match -nocase *nan* $v]} {
            clasp::gate_fail "[file tail $path] line $n: unparsed line '$line'"
        }
        dict set out [string tolower $k] $v
    }
    return $out
}

# equilibrium: the proof from the .op values: the greatest holding current
# against the fraction of the operating current.  Returns a dict verdict
# (equilibrium | not an equilibrium), i_hold_max, node_max (hold_N of the
# greatest), i_op, fraction.
proc clasp::bench::startup::equilibrium {op nheld i_op} {
    if {$i_op <= 0} { clasp::gate_fail "equilibrium proof: the operating supply current is $i_op A" }
    set imax -1
    set kmax ""
    for {set k 1} {$k <= $nheld} {incr k} {
        set key "vhold_$k#branch"
        if {![dict exists $op $key]} { clasp::gate_fail "equilibrium proof: the .op holds no current of holding source vhold_$k" }
        set i [expr {abs([dict get $op $key])}]
        if {$i > $imax} { set imax $i; set kmax hold_$k }
    }
    set frac $clasp::spec::equilibrium_fraction
    set verdict [expr {$imax < $frac * $i_op ? "equilibrium" : "not an equilibrium"}]
    return [dict create verdict $verdict i_hold_max $imax node_max $kmax i_op $i_op fraction $frac]
}

# settle_time: the start-up time from a transient (times, vref) against a
# final value: the time after which |VREF - final| stays within
# settle * final, interpolated between the last point outside the band and
# the next; "does not start" when the last point is outside.
proc clasp::bench::startup::settle_time {times vrefs final settle} {
    clasp::measure::numbers settle_time $times
    clasp::measure::numbers settle_time $vrefs
    if {$final <= 0} { clasp::gate_fail "start-up: the final value of VREF is $final V" }
    set band [expr {$settle * $final}]
    set n [llength $times]
    if {[abs_dev [lindex $vrefs end] $final] > $band} { return $clasp::spec::no_start }
    for {set k [expr {$n - 2}]} {$k >= 0} {incr k -1} {
        set da [abs_dev [lindex $vrefs $k] $final]
        if {$da > $band} {
            set db [abs_dev [lindex $vrefs $k+1] $final]
            set ta [lindex $times $k]
            set tb [lindex $times $k+1]
            return [expr {$ta + ($da - $band) / ($da - $db) * ($tb - $ta)}]
        }
    }
    # within the band from the first point on
    return [lindex $times 0]
}
proc clasp::bench::startup::abs_dev {v final} { return [expr {abs($v - $final)}] }

# least_branch: the least drain current (magnitude) over the transistors of
# the free copy at the .op, and the transistor; {"" ""} for a cell without
# transistors.  A transistor whose current the .op does not hold fails.
proc clasp::bench::startup::least_branch {op devices what} {
    set least ""
    set which ""
    foreach v $devices {
        set k [string tolower $v]
        if {![dict exists $op $k]} { clasp::gate_fail "$what: the .op holds no drain current $v" }
        set i [expr {abs([dict get $op $k])}]
        if {$least eq "" || $i < $least} {
            set least $i
            regexp {^@m\.xop\.xcell\.([^.]+)\.} $k -> which
        }
    }
    return [list $least $which]
}

# run_figures: one corner and temperature.
proc clasp::bench::startup::run_figures {dir code params nheld what {devices {}}} {
    set log [clasp::bench::finished $dir $code $what]
    set meas [clasp::bench::read_meas $log]
    lassign [clasp::bench::need_meas $meas {{op vref_final} {op isup_final}} $what] vfinal iop
    set op [read_op [file join $dir op_all.txt]]
    set eq [equilibrium $op $nheld $iop]
    lassign [least_branch $op $devices $what] ibranch branch
    # the transient starts from the .op at VDD = 0: every node of x1 at 0 V
    set vmax 0.0
    set seen 0
    dict for {k v} $op {
        if {$k eq "vref" || [string match x1.* $k]} {
            if {[string match *#* $k]} continue
            incr seen
            if {abs($v) > $vmax} { set vmax [expr {abs($v)}] }
        }
    }
    if {$seen == 0} { clasp::gate_fail "$what: the .op holds no node of the cell under test" }
    if {$vmax > 1e-3} { clasp::gate_fail "$what: the transient does not start from all nodes at 0 V (a node at $vmax V)" }
    set times {}; set vrefs {}
    foreach r [clasp::bench::read_columns [file join $dir startup.txt] 2] {
        lassign $r t v
        lappend times $t; lappend vrefs $v
    }
    set last [lindex $times end]
    if {$last < [dict get $params stop] * (1 - 1e-6)} {
        clasp::gate_fail "$what: the transient ends at $last s, before [dict get $params stop] s (truncated)"
    }
    set prev -1
    foreach t $times {
        if {$t <= $prev} { clasp::gate_fail "$what: transient times out of order at $t s" }
        set prev $t
    }
    set time [settle_time $times $vrefs $vfinal [dict get $params settle]]
    set m [expr {[dict exists $meas {tran t_settle}] ? [dict get $meas {tran t_settle}] : ""}]
    return [dict create time $time vref_final $vfinal i_op $iop vref_end [lindex $vrefs end] \
        equilibrium [dict get $eq verdict] i_hold_max [dict get $eq i_hold_max] \
        hold_max [dict get $eq node_max] v_start_max $vmax meas_time $m points [llength $times] \
        i_branch_min $ibranch branch_min $branch]
}

proc clasp::bench::startup::write_csv {path res} {
    package require csv
    set lines [list "rival,corner,temp_c,startup_s,vref_final_v,vref_end_v,i_op_a,i_branch_min_a,branch_min,equilibrium,i_hold_max_a,hold_node,meas_startup_s,points,run,date"]
    dict for {c f} [dict get $res figures] {
        dict for {t g} [dict get $f temps] {
            set tm [dict get $g time]
            lappend lines [csv::join [list [dict get $res rival] $c $t \
                [expr {[string is double -strict $tm] ? [format %.6g $tm] : $tm}] \
                [format %.6g [dict get $g vref_final]] [format %.6g [dict get $g vref_end]] \
                [format %.6g [dict get $g i_op]] [fmt_opt [dict get $g i_branch_min]] [dict get $g branch_min] \
                [dict get $g equilibrium] \
                [format %.6g [dict get $g i_hold_max]] [dict get $g hold_max] \
                [dict get $g meas_time] [dict get $g points] [dict get $res run] [dict get $res date]]]
        }
    }
    clasp::write_file $path "[join $lines \n]\n"
}

proc clasp::bench::startup::fmt_opt {v} {
    if {$v eq ""} { return "" }
    return [format %.6g $v]
}

proc clasp::bench::startup::time_text {t} {
    if {[string is double -strict $t]} { return [format "%.1f us" [expr {$t * 1e6}]] }
    return $t
}

proc clasp::bench::startup::held_text {res} {
    set h [dict get $res held]
    set out "held nodes (hold_N): "
    set i 0
    foreach n $h { lappend parts "hold_[incr i] $n" }
    return "$out[join $parts {, }]"
}

proc clasp::bench::startup::table_text {res} {
    set p [dict get $res params]
    set out "start-up bench, [dict get $res rival] ([dict get $res run], [dict get $res date]); VDD ramped 0 to [dict get $p vdd] V in [expr {[dict get $p ramp] * 1e6}] us, run to [expr {[dict get $p stop] * 1e6}] us\n"
    append out "[held_text $res]\n"
    append out [format "%-6s %6s %-20s %12s %12s %14s %10s %10s %16s\n" corner temp "all-zero state" "max I hold" "I operating" "least branch" "VREF fin" "VREF end" "start-up"]
    dict for {c f} [dict get $res figures] {
        dict for {t g} [dict get $f temps] {
            set lb [expr {[dict get $g i_branch_min] eq "" ? "-" : "[format %.3g [dict get $g i_branch_min]] [dict get $g branch_min]"}]
            append out [format "%-6s %4s C %-20s %12s %12s %14s %8.4f V %8.4f V %16s\n" $c $t [dict get $g equilibrium] \
                [format %.3g [dict get $g i_hold_max]] [format %.3g [dict get $g i_op]] $lb \
                [dict get $g vref_final] [dict get $g vref_end] [time_text [dict get $g time]]]
        }
    }
    append out "equilibrium: every holding source under [expr {$clasp::spec::equilibrium_fraction * 100}] % of the operating current\n"
    append out [clasp::bench::rows_text $res]
    return $out
}

proc clasp::bench::startup::table_md {res} {
    set p [dict get $res params]
    set out "# [dict get $res rival] start-up bench\n\nRun: `[dict get $res run]` on [dict get $res date]; cell [dict get $res cell] of `[file tail [dict get $res dut]]`. VDD ramped from 0 to [dict get $p vdd] V in [expr {[dict get $p ramp] * 1e6}] us from all nodes at 0 V, run to [expr {[dict get $p stop] * 1e6}] us; start-up time: after which VREF stays within 1 % of its value in a separate .op at [dict get $p vdd] V. Equilibrium proof: every node but VDD and VSS held at 0 V at VDD = [dict get $p vdd] V; the all-zero state is an equilibrium when every holding source carries less than [expr {$clasp::spec::equilibrium_fraction * 100}] % of the operating supply current. [held_text $res].\n\n"
    append out "| corner | temperature (C) | all-zero state | greatest holding current (A) | operating current (A) | least transistor current (A) | final VREF (V) | VREF at the end (V) | start-up |\n|---|---|---|---|---|---|---|---|---|\n"
    dict for {c f} [dict get $res figures] {
        dict for {t g} [dict get $f temps] {
            set lb [expr {[dict get $g i_branch_min] eq "" ? "-" : "[format %.3g [dict get $g i_branch_min]] ([dict get $g branch_min])"}]
            append out [format "| %s | %s | %s | %.3g | %.3g | %s | %.4f | %.4f | %s |\n" $c $t [dict get $g equilibrium] \
                [dict get $g i_hold_max] [dict get $g i_op] $lb [dict get $g vref_final] [dict get $g vref_end] \
                [time_text [dict get $g time]]]
        }
    }
    append out "\n[clasp::bench::rows_md $res]"
    return $out
}
