# The start-up bench (xschem/tb_startup.sch): row 5 at its supply (1.0 V)
# and each of its temperatures (-40 and 125 degC), one ngspice process per
# corner and temperature, with row 5's load on VREF (row 4's 4 pF:
# clasp::spec::startup_load).  Each run holds, in one deck:
#   a. the equilibrium proof.  The project reads the brief's all-zero state
#      as the state in which every branch of the cell carries zero current.
#      A copy of the cell (held.spice, written here from the cell's netlist,
#      flattened through its sub-cells) sits on its own supply at 1.0 V with
#      every node but VDD and VSS held by a source vhold_N where that state
#      puts it:
#        - a node on the gate of a pfet and on no nfet gate: at VDD (1.0 V):
#          a pfet with its gate on the upper rail is off whatever its source
#          and drain (each at most VDD) are;
#        - every other node at VSS (0 V), as in the brief's "every node at
#          0 V": a node on nfet gates only (an nfet with its gate on the
#          lower rail is off), a node on no gate (with every gate at its
#          rail, the transistors it joins are off, so any value between the
#          rails carries only leakage: 0 V, the brief's), and a node on the
#          gates of both kinds (an inverter's input: no value turns both
#          off; 0 V, the brief's, and whatever that turns on shows as a
#          current).
#      MOS capacitors count by their gate.  No node is left free (a node
#      between off transistors is a near-open circuit that ngspice's DC
#      methods do not solve).  The zero-current state is an equilibrium when
#      every holding source and the copy's own supply carry less than
#      clasp::spec::equilibrium_fraction (1 %) of the operating supply
#      current (of b).  A cell with a start-up path that draws current from
#      that state, or with a branch from VDD to VSS that conducts with every
#      gate at its rail, is not at an equilibrium there; a cell whose
#      start-up is a capacitor (anvr, npcvr) is: a capacitor carries no DC
#      current, and its start-up shows in the transient.
#   b. the regulating state at 1.0 V, the final value of row 5: a copy
#      (xcont) whose supply is swept down from the top of row 3's range
#      (1.8 V, a plain .op) to 1.0 V in clasp::spec::continuation_step, so
#      that each point starts from the one before (continuation).  Its VREF
#      and supply current at 1.0 V are the final value and the operating
#      current; its drain currents there give the least branch current
#      (start-up transistors, named MS... in the cell itself, and MOS
#      capacitors, drain on source, left out; an extracted netlist names its
#      devices X0, X1, ...: there only the MOS capacitors are left out).  A
#      plain .op of another copy (xop) at 1.0 V is compared with it: more
#      than clasp::spec::state_tolerance (1 %) apart in VREF or supply
#      current, both states are printed and the plain one stands as a
#      finding.  A cell whose VREF at 1.0 V on this branch lies outside row
#      3's limit of its VREF at 1.8 V (clasp::spec::regulates) does not
#      regulate at 1.0 V: row 5 is "does not regulate" there (a miss).
#   c. the transient of row 5: x1 (with the load) from the .op at VDD = 0,
#      in which every node is at 0 V (read from the .op and checked: no
#      initial condition is forced), VDD ramped from 0 to 1.0 V in row 5's
#      ramp (10 us), run to clasp::spec::startup_stop (400 us).  The start-up
#      time is the time, from the start of the ramp, after which VREF stays
#      within row 5's band (1 %) of the final value of b; a VREF outside the
#      band at the end "does not start": a miss, never a number.  Row 5's
#      figure is "does not start" when the transient ends outside the band,
#      else "does not regulate" when b says so, else the time (the time
#      itself stands in figures.csv as settle_s in every case).
#   d. start-up robustness, printed beside row 5 and gating nothing (the
#      brief names none: tcl/spec.tcl): the same x1 with VDD ramped in 1 us,
#      1 ms and 10 ms (the 10 us ramp is c), and brown-outs: x1 started by
#      c's ramp and running at 400 us has VDD dropped to 0, 0.3 and 0.5 V in
#      1 us, held 20 us and raised to 1.0 V in 1 us.  Each case's figure is
#      the time, from the instant the supply is back at 1.0 V, after which
#      VREF stays within the band to the end (400 us later); it recovers when
#      that is at most row 5's limit (200 us).  A case that does not recover,
#      or a brown-out whose cell was not running before the dip, stands as a
#      finding (findings.csv, printed by the unmet list).  These commands
#      are written by CLASP (robust.spice, a second .control block that the
#      bench includes) from the lists in tcl/spec.tcl.
# Row 5 at a corner is the later of the two temperatures' times ("does not
# start" or "does not regulate" if either temperature is).  ngspice's own
# .meas (WHEN |VREF - final| = band, CROSS=LAST) is kept beside each time
# for the tests.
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
    lassign [dict get [clasp::spec::row 3] supply] lo hi
    return [dict create tmax $t vdd [dict get $r supply] temps [dict get $r temps] \
        ramp [dict get $r ramp] settle [dict get $r settle] stop $clasp::spec::startup_stop \
        load [clasp::spec::startup_load] cont_hi $hi cont_mid [expr {($lo + $hi) / 2.0}] \
        cont_step $clasp::spec::continuation_step \
        ramps $clasp::spec::startup_ramps levels $clasp::spec::brownout_levels \
        hold $clasp::spec::brownout_hold edge $clasp::spec::brownout_edge \
        limit [dict get $r limit] run " -tmax $tmax"]
}

# job name of a corner and temperature: tt_m40, tt_125
proc clasp::bench::startup::job {corner temp} {
    return "${corner}_[string map {- m} $temp]"
}

# ---- the robustness cases -------------------------------------------------------
# time_tag: 1e-6 -> 1us, 1e-3 -> 1ms, 10e-3 -> 10ms; level_tag: 0.3 -> 0v3
proc clasp::bench::startup::time_tag {t} {
    foreach {unit scale} {s 1 ms 1e-3 us 1e-6 ns 1e-9} {
        set v [expr {$t / $scale}]
        if {$v >= 1 - 1e-9} { return "[format %g $v]$unit" }
    }
    return "[format %g [expr {$t / 1e-9}]]ns"
}
proc clasp::bench::startup::level_tag {v} {
    return [string map {. v} [format %.1f $v]]
}

# cases: the robustness cases of a run, each a dict: name, kind (ramp |
# brownout), what (its words in the table), file (the transient's wrdata
# file), t_ref (the instant the supply is back at row 5's supply, from which
# the case's time runs), stop, tmax, pwl (the supply's points, "" for row
# 5's own transient, which the schematic runs), level (brown-out), t_dip.
proc clasp::bench::startup::cases {params} {
    set vdd [dict get $params vdd]
    set stop [dict get $params stop]
    set tmax [dict get $params tmax]
    set out {}
    foreach r [dict get $params ramps] {
        set name ramp_[time_tag $r]
        if {abs($r - [dict get $params ramp]) <= 1e-12} {
            lappend out [dict create name $name kind ramp what "ramp [time_tag $r]" file startup.txt \
                t_ref $r stop $stop tmax $tmax pwl "" level "" t_dip ""]
            continue
        }
        set tm [expr {max($tmax, $r / 2000.0)}]
        lappend out [dict create name $name kind ramp what "ramp [time_tag $r]" file $name.txt \
            t_ref $r stop [expr {$r + $stop}] tmax $tm pwl [list 0 0 $r $vdd] level "" t_dip ""]
    }
    set hold [dict get $params hold]
    set edge [dict get $params edge]
    set ramp [dict get $params ramp]
    foreach v [dict get $params levels] {
        set name brownout_[level_tag $v]
        set t0 $stop
        set t1 [expr {$t0 + $edge}]
        set t2 [expr {$t1 + $hold}]
        set t3 [expr {$t2 + $edge}]
        lappend out [dict create name $name kind brownout what "dip to [format %g $v] V" file $name.txt \
            t_ref $t3 stop [expr {$t3 + $stop}] tmax $tmax \
            pwl [list 0 0 $ramp $vdd $t0 $vdd $t1 $v $t2 $v $t3 $vdd] level $v t_dip $t0]
    }
    return $out
}

# robust_spice: the second .control block of the deck (robust.spice): one
# transient per case of `cases` but row 5's own, each written to its file
# with ngspice's own .meas of the settling instant (CROSS=LAST) and, for a
# brown-out, of VREF at the dip.  $vfin is the final value the schematic's
# block sets.
proc clasp::bench::startup::robust_spice {params} {
    set settle [dict get $params settle]
    set out "* start-up robustness cases, written by CLASP (tcl/bench_startup.tcl) from tcl/spec.tcl\n.control\n"
    foreach c [cases $params] {
        if {[dict get $c pwl] eq ""} continue
        set n [dict get $c name]
        append out "* [dict get $c what]\n"
        append out "alter @vdd\[pwl\] = \[ [join [lmap x [dict get $c pwl] {format %.9g $x}] { }] \]\n"
        append out "tran [format %.6g [expr {[dict get $c tmax] / 5.0}]] [format %.9g [dict get $c stop]] 0 [format %.6g [dict get $c tmax]]\n"
        append out "wrdata [dict get $c file] v(vref)\n"
        append out "let dev = abs(v(vref) - \$vfin)\n"
        append out "let band = [format %.9g $settle] * \$vfin\n"
        append out "meas tran t_settle when dev=band cross=last\n"
        append out "echo CLASP-MEAS $n t_settle \$&t_settle\n"
        if {[dict get $c kind] eq "brownout"} {
            append out "meas tran v_dip find v(vref) at=[format %.9g [dict get $c t_dip]]\n"
            append out "echo CLASP-MEAS $n v_dip \$&v_dip\n"
        }
    }
    append out "echo CLASP-BENCH-DONE\n.endc\n"
    return $out
}

# ---- the cell: flattened, and its zero-current state ------------------------------
# flat_cell: the cell of the netlist dut flattened (clasp::lvs::flatten):
# dict ports (VDD VREF VSS as the .subckt names them), cards (the flat
# cards), mos (a list of dicts name, type n|p, d g s, path, ref, start
# (a start-up device: MS... in the cell itself), cap (drain on source)).
proc clasp::bench::startup::flat_cell {cell dut} {
    set sub [clasp::bench::check_cell $cell $dut]
    set subs [clasp::lvs::subckts [clasp::read_file $dut]]
    set flat [clasp::lvs::flatten $subs $cell]
    set cards {}
    set mos {}
    foreach d $flat {
        set card [dict get $d card]
        lappend cards $card
        set w [clasp::lvs::card_words $card]
        set first [string tolower [string index [lindex $w 0] 0]]
        set type ""
        if {$first eq "x"} {
            lassign [clasp::lvs::instance $card] name nodes ref
            if {[string match -nocase *nfet* $ref]} { set type n }
            if {[string match -nocase *pfet* $ref]} { set type p }
            if {$type ne "" && [llength $nodes] != 4} {
                clasp::gate_fail "equilibrium proof: transistor card with [llength $nodes] nodes '$card'"
            }
        } elseif {$first eq "m"} {
            set ref [lindex $w 5]
            set nodes [lrange $w 1 4]
            if {[regexp -nocase {pfet|pmos} $ref]} { set type p } elseif {[regexp -nocase {nfet|nmos} $ref]} { set type n } else {
                clasp::gate_fail "equilibrium proof: cannot tell whether transistor [lindex $w 0] (model '$ref') is an nfet or a pfet"
            }
        }
        if {$type eq ""} continue
        lassign $nodes dn gn sn
        lappend mos [dict create name [dict get $d name] type $type d $dn g $gn s $sn \
            path [dict get $d path] ref $ref kind $first \
            start [expr {[llength [dict get $d path]] == 0 && [string match -nocase xms* [dict get $d name]]}] \
            cap [string equal -nocase $dn $sn]]
    }
    return [dict create ports [dict get $sub ports] cards $cards mos $mos]
}

# zero_state: where the zero-current state puts each node of the flat cell
# but VDD and VSS (VREF first, then the internal nodes in the order of first
# use): a list of {node how why} with how vdd | vss and why "pfet gate",
# "nfet gate", "gates of both kinds" or "no gate" (see the header).
proc clasp::bench::startup::zero_state {flat} {
    lassign [dict get $flat ports] pvdd pvref pvss
    set order [list $pvref]
    foreach card [dict get $flat cards] {
        set w [clasp::lvs::card_words $card]
        set first [string tolower [string index [lindex $w 0] 0]]
        if {$first eq "x"} {
            set nodes [lindex [clasp::lvs::instance $card] 1]
        } else {
            set cnt [clasp::lvs::card_node_count $first]
            set nodes [lrange $w 1 $cnt]
        }
        foreach n $nodes {
            if {$n eq "0" || [string equal -nocase $n $pvdd] || [string equal -nocase $n $pvss]} continue
            set known 0
            foreach o $order { if {[string equal -nocase $o $n]} { set known 1 } }
            if {!$known} { lappend order $n }
        }
    }
    set out {}
    foreach n $order {
        set kinds {}
        foreach m [dict get $flat mos] {
            if {[string equal -nocase [dict get $m g] $n] && [dict get $m type] ni $kinds} {
                lappend kinds [dict get $m type]
            }
        }
        switch -- [lsort $kinds] {
            p       { lappend out [list $n vdd "pfet gate"] }
            n       { lappend out [list $n vss "nfet gate"] }
            {n p}   { lappend out [list $n vss "gates of both kinds"] }
            default { lappend out [list $n vss "no gate"] }
        }
    }
    return $out
}

# branch_vectors: the ngspice vector of the drain current of each
# transistor of the continuation copy that counts for the least branch
# current: a list of {vector name}.
proc clasp::bench::startup::branch_vectors {flat} {
    set out {}
    foreach m [dict get $flat mos] {
        if {[dict get $m start] || [dict get $m cap]} continue
        set p [join [concat xcont xcell [dict get $m path] [list [dict get $m name]]] .]
        if {[dict get $m kind] eq "x"} {
            set v "@m.$p.m[string tolower [dict get $m ref]]\[id\]"
        } else {
            set v "@$p\[id\]"
        }
        set v [string tolower $v]
        if {[lsearch -exact -index 0 $out $v] < 0} { lappend out [list $v [dict get $m name]] }
    }
    return $out
}

# held_spice: the held copy for the equilibrium proof: .subckt dut_held with
# the cell's ports and its internal nodes as ports, the cell's flat cards,
# one instance on vdd_held and one source per node but VDD and VSS (0 V or
# vdd_final, zero_state).  Also the .save of the continuation copy's drain
# currents.  Returns {text zero vectors}.
proc clasp::bench::startup::held_spice {cell dut} {
    set flat [flat_cell $cell $dut]
    set zero [zero_state $flat]
    lassign [dict get $flat ports] pvdd pvref pvss
    set out "* equilibrium proof: cell $cell (flattened) with each node held where its zero-current state puts it\n"
    append out "* (a node on pfet gates and on no nfet gate at VDD, every other node at VSS)\n"
    set k 0
    foreach z $zero {
        lassign $z n how why
        append out "* hold_[incr k] = $n at [string toupper $how] ($why)\n"
    }
    set internal [lmap z [lrange $zero 1 end] {lindex $z 0}]
    append out ".subckt dut_held $pvdd $pvref $pvss [join $internal { }]\n"
    foreach card [dict get $flat cards] { append out "$card\n" }
    append out ".ends dut_held\n"
    set nodes {}
    for {set i 1} {$i <= [llength $zero]} {incr i} { lappend nodes hold_$i }
    append out "xheld vdd_held hold_1 0 [join [lrange $nodes 1 end] { }] dut_held\n"
    append out "vdd_held vdd_held 0 dc {vdd_final}\n"
    set i 0
    foreach z $zero {
        incr i
        append out "vhold_$i hold_$i 0 dc [expr {[lindex $z 1] eq "vdd" ? "{vdd_final}" : 0}]\n"
    }
    set vecs [branch_vectors $flat]
    if {[llength $vecs]} { append out ".save all [join [lmap v $vecs {lindex $v 0}] { }]\n" }
    return [list $out $zero $vecs]
}

# ---- the run ---------------------------------------------------------------------
proc clasp::bench::startup::run {rival cell dut corners outdir params run} {
    lassign [held_spice $cell $dut] held_text zero vecs
    set robust [robust_spice $params]
    set jobs {}
    foreach c $corners {
        foreach t [dict get $params temps] {
            set p [dict create vdd_final [dict get $params vdd] tramp [dict get $params ramp] \
                tran_step [expr {[dict get $params tmax] / 5.0}] tran_stop [dict get $params stop] \
                tran_max [dict get $params tmax] settle [dict get $params settle] \
                cload [dict get $params load] cont_hi [dict get $params cont_hi] \
                cont_step [expr {-[dict get $params cont_step]}]]
            lappend jobs [list [job $c $t] $c [dict create bench.spice ".temp $t\n[clasp::bench::spice_params $p]" \
                held.spice $held_text robust.spice $robust]]
        }
    }
    set codes [clasp::bench::run_parallel [clasp::bench::prepare_jobs startup $cell $dut $outdir $jobs]]
    set figs [dict create]
    set findings {}
    foreach c $corners {
        set temps [dict create]
        foreach t [dict get $params temps] {
            set j [job $c $t]
            set g [run_figures [file join $outdir $j] [dict get $codes $j] $params $zero "$c, $t C" $vecs]
            dict set temps $t $g
            lappend findings {*}[corner_findings $c $t $g $params]
        }
        dict set figs $c [dict create temps $temps time [latest $temps]]
    }
    set rows [dict create]
    foreach c $corners { dict set rows 5 $c [dict get $figs $c time] }
    set res [dict create rival $rival cell $cell bench startup corners $corners figures $figs \
        rows $rows run $run date [clasp::today] dut $dut params $params zero $zero vectors $vecs \
        findings $findings]
    write_csv [file join $outdir figures.csv] $res
    write_robust_csv [file join $outdir robustness.csv] $res
    clasp::write_file [file join $outdir startup.md] [table_md $res]
    return $res
}

# corner_findings: the findings of one corner and temperature: another DC
# state at 1.0 V, and each robustness case that does not recover within
# row 5's limit or could not be run.
proc clasp::bench::startup::corner_findings {c t g params} {
    set out {}
    set v [dict get $params vdd]
    if {[dict get $g second_state]} {
        lappend out [dict create corner $c condition "$t C, VDD $v V" finding \
            "another DC state at $v V: a plain .op gives VREF [format %.4f [dict get $g vref_plain]] V at [fmt_a [dict get $g isup_plain]], the regulating state (continuation from [dict get $params cont_hi] V) VREF [format %.4f [dict get $g vref_final]] V at [fmt_a [dict get $g i_op]]"]
    }
    dict for {name r} [dict get $g robust] {
        set what [dict get $r what]
        switch -- [dict get $r verdict] {
            recovers {}
            late { lappend out [dict create corner $c condition "$t C, $what" finding \
                "VREF back within [pct [dict get $params settle]] of its final value only [time_text [dict get $r time]] after the supply is back at $v V (more than [time_text [dict get $params limit]])"] }
            "does not recover" { lappend out [dict create corner $c condition "$t C, $what" finding \
                "does not recover: VREF [format %.4f [dict get $r vref_end]] V at the end, [time_text [expr {[dict get $r stop] - [dict get $r t_ref]}]] after the supply is back at $v V, against [format %.4f [dict get $g vref_final]] V"] }
            "not running before the dip" { lappend out [dict create corner $c condition "$t C, $what" finding \
                "not run: the cell was not running before the dip (VREF [format %.4f [dict get $r v_dip]] V at [time_text [dict get $r t_dip]] against [format %.4f [dict get $g vref_final]] V)"] }
            default { error "corner_findings: verdict '[dict get $r verdict]'" }
        }
    }
    return $out
}
proc clasp::bench::startup::pct {f} { return "[format %g [expr {$f * 100}]] %" }
proc clasp::bench::startup::fmt_a {a} {
    if {abs($a) >= 1e-6} { return "[format %.4g [expr {$a * 1e6}]] uA" }
    if {abs($a) >= 1e-9} { return "[format %.4g [expr {$a * 1e9}]] nA" }
    return "[format %.4g [expr {$a * 1e12}]] pA"
}

# latest: row 5's figure at one corner from its temperatures' figures: a
# word ("does not start", "does not regulate") when any temperature has
# one, else the greatest time.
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

# equilibrium: the proof from the .op values: the greatest current of the
# holding sources and of the held copy's supply against the fraction of the
# operating current.  zero: zero_state's list, in the order of the sources
# vhold_1, vhold_2, ...  Returns a dict verdict (equilibrium | not an
# equilibrium), i_hold_max, node_max (the held node, or "supply", of the
# greatest), i_op, fraction, held (how many nodes held).
proc clasp::bench::startup::equilibrium {op zero i_op} {
    if {$i_op <= 0} { clasp::gate_fail "equilibrium proof: the operating supply current is $i_op A" }
    if {![dict exists $op vdd_held#branch]} { clasp::gate_fail "equilibrium proof: the .op holds no current of the held copy's supply vdd_held" }
    set imax [expr {abs([dict get $op vdd_held#branch])}]
    set kmax supply
    set k 0
    foreach z $zero {
        set n [lindex $z 0]
        incr k
        set key "vhold_$k#branch"
        if {![dict exists $op $key]} { clasp::gate_fail "equilibrium proof: the .op holds no current of holding source vhold_$k ($n)" }
        set i [expr {abs([dict get $op $key])}]
        if {$i > $imax} { set imax $i; set kmax $n }
    }
    set frac $clasp::spec::equilibrium_fraction
    set verdict [expr {$imax < $frac * $i_op ? "equilibrium" : "not an equilibrium"}]
    return [dict create verdict $verdict i_hold_max $imax node_max $kmax i_op $i_op fraction $frac held $k]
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

# recovery: a robustness case's figure from its transient: dict verdict
# (recovers | late | does not recover | not running before the dip), time
# (s after t_ref, or ""), vref_end, and for a brown-out v_dip (VREF at the
# dip, interpolated).  The time is 0 when VREF never left the band after
# t_ref.  limit: row 5's limit (s).
proc clasp::bench::startup::recovery {times vrefs final settle t_ref limit {t_dip ""}} {
    set out [dict create time "" vref_end [lindex $vrefs end] v_dip ""]
    if {$t_dip ne ""} {
        set vd [clasp::measure::value_at $times $vrefs $t_dip]
        dict set out v_dip $vd
        if {abs($vd - $final) > $settle * $final} {
            dict set out verdict $clasp::spec::not_running
            return $out
        }
    }
    set ts [settle_time $times $vrefs $final $settle]
    if {$ts eq $clasp::spec::no_start} {
        dict set out verdict $clasp::spec::no_recovery
        return $out
    }
    set tr [expr {max(0.0, $ts - $t_ref)}]
    dict set out time $tr
    dict set out verdict [expr {$tr <= $limit ? "recovers" : "late"}]
    return $out
}

# least_branch: the least drain current (magnitude) over the transistors of
# the continuation copy at 1.0 V, and the transistor; {"" ""} for a cell
# without transistors.  at: dict vector -> value.
proc clasp::bench::startup::least_branch {at vecs what} {
    set least ""
    set which ""
    foreach v $vecs {
        lassign $v k name
        if {![dict exists $at $k]} { clasp::gate_fail "$what: the continuation holds no drain current $k" }
        set i [expr {abs([dict get $at $k])}]
        if {$least eq "" || $i < $least} { set least $i; set which $name }
    }
    return [list $least $which]
}

# read_named: an ngspice wrdata file written with wr_vecnames and
# wr_singlescale: a header of vector names, then rows of numbers.  Returns
# {names rows}; every row must hold one finite number per name.
proc clasp::bench::startup::read_named {path} {
    set text [string trim [clasp::read_file $path]]
    set lines [split $text \n]
    if {[llength $lines] < 2} { clasp::gate_fail "[file tail $path]: no data" }
    set names [lmap x [regexp -all -inline {\S+} [lindex $lines 0]] {string tolower $x}]
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != [llength $names]} { clasp::gate_fail "[file tail $path] line $n: [llength $f] values, the header names [llength $names]" }
        foreach v $f {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                clasp::gate_fail "[file tail $path] line $n: unparsed value '$v'"
            }
        }
        lappend rows $f
    }
    return [list $names $rows]
}

# continuation: the regulating branch from cont_all.txt: dict vdds, vrefs,
# isups (the sweep from the top of row 3's range down to row 5's supply)
# and at (dict vector -> value at row 5's supply).  The sweep must run from
# cont_hi to vdd in the run's steps, VREF within the rails, and no step of
# it a jump (continuation_jump).
proc clasp::bench::startup::continuation {path params vecs what} {
    lassign [read_named $path] names rows
    set col [dict create]
    foreach k [concat v-sweep vref_cont isup_cont [lmap v $vecs {lindex $v 0}]] {
        set i [lsearch -exact $names $k]
        if {$i < 0} { clasp::gate_fail "$what: [file tail $path] has no column $k" }
        dict set col $k $i
    }
    set hi [dict get $params cont_hi]
    set lo [dict get $params vdd]
    set want [expr {int(round(($hi - $lo) / [dict get $params cont_step])) + 1}]
    if {[llength $rows] != $want} { clasp::gate_fail "$what: [file tail $path] has [llength $rows] points, the continuation has $want" }
    set vdds {}; set vrefs {}; set isups {}
    foreach r $rows {
        set vd [lindex $r [dict get $col v-sweep]]
        set vr [lindex $r [dict get $col vref_cont]]
        if {$vr < -0.01 || $vr > $vd + 0.01} {
            clasp::gate_fail "$what: continuation VREF $vr V at VDD $vd V lies outside the rails (a point ngspice did not converge on)"
        }
        lappend vdds $vd; lappend vrefs $vr; lappend isups [lindex $r [dict get $col isup_cont]]
    }
    set k [continuation_jump $vrefs $clasp::spec::continuation_jump]
    if {$k >= 0} {
        clasp::gate_fail "$what: the continuation jumps from VREF [lindex $vrefs $k-1] V at [lindex $vdds $k-1] V to [lindex $vrefs $k] V at [lindex $vdds $k] V: not one branch"
    }
    if {abs([lindex $vdds 0] - $hi) > 1e-6 || abs([lindex $vdds end] - $lo) > 1e-6} {
        clasp::gate_fail "$what: the continuation runs from [lindex $vdds 0] to [lindex $vdds end] V, not from $hi to $lo V"
    }
    set at [dict create]
    foreach v $vecs { dict set at [lindex $v 0] [lindex $rows end [dict get $col [lindex $v 0]]] }
    return [dict create vdds $vdds vrefs $vrefs isups $isups at $at]
}

# continuation_jump: the index k of the first point of a continuation that
# is off its branch, or -1.  Two ways a point leaves the branch, each by
# more than frac of VREF:
#  - a step (from point k-1 to k) more than four times the larger of the
#    steps beside it: the branch continues elsewhere from k on;
#  - a spike: point k away from both neighbours while they agree with each
#    other (within a quarter of the smaller of its two steps): one point
#    restarted by gmin stepping that landed on another state.
# A branch that steepens, as a cell falling out of regulation does, moves by
# steps of like size, and is neither.
proc clasp::bench::startup::continuation_jump {vrefs frac} {
    set n [llength $vrefs]
    for {set k 1} {$k < $n} {incr k} {
        set vk [lindex $vrefs $k]
        set vp [lindex $vrefs $k-1]
        set d [expr {abs($vk - $vp)}]
        if {$d <= $frac * max(abs($vk), abs($vp))} continue
        if {$k + 1 < $n} {
            set vn [lindex $vrefs $k+1]
            set dn [expr {abs($vn - $vk)}]
            if {$dn > $frac * max(abs($vk), abs($vn)) && abs($vn - $vp) < 0.25 * min($d, $dn)} { return $k }
        }
        set ref 0.0
        if {$k >= 2} { set ref [expr {max($ref, abs($vp - [lindex $vrefs $k-2]))}] }
        if {$k + 1 < $n} { set ref [expr {max($ref, abs([lindex $vrefs $k+1] - $vk))}] }
        if {$d > 4.0 * $ref} { return $k }
    }
    return -1
}

# read_tran: a transient's wrdata file (time, VREF), complete to its stop
# and in time order: {times vrefs}.
proc clasp::bench::startup::read_tran {path stop what} {
    set times {}; set vrefs {}
    foreach r [clasp::bench::read_columns $path 2] {
        lassign $r t v
        lappend times $t; lappend vrefs $v
    }
    set last [lindex $times end]
    if {$last < $stop * (1 - 1e-6)} {
        clasp::gate_fail "$what: the transient [file tail $path] ends at $last s, before $stop s (truncated)"
    }
    set prev -1
    foreach t $times {
        if {$t <= $prev} { clasp::gate_fail "$what: transient times out of order at $t s in [file tail $path]" }
        set prev $t
    }
    return [list $times $vrefs]
}

# run_figures: one corner and temperature.
proc clasp::bench::startup::run_figures {dir code params zero what {vecs {}}} {
    set log [clasp::bench::finished $dir $code $what]
    set meas [clasp::bench::read_meas $log]
    lassign [clasp::bench::need_meas $meas {{op vref_plain} {op isup_plain} {cont vref_final} {cont isup_final}} $what] \
        vplain iplain m_vfinal m_ifinal
    set cont [continuation [file join $dir cont_all.txt] $params $vecs $what]
    set vfinal [lindex [dict get $cont vrefs] end]
    set iop [lindex [dict get $cont isups] end]
    # the .meas is echoed to 6 digits
    if {abs($vfinal - $m_vfinal) > 1e-5 * abs($m_vfinal) + 1e-9} {
        clasp::gate_fail "$what: the continuation's VREF at [dict get $params vdd] V is $vfinal V, ngspice's .meas $m_vfinal V"
    }
    if {$vfinal <= 1e-3 || $iop <= 0} {
        clasp::gate_fail "$what: no regulating state to start into: the continuation from [dict get $params cont_hi] V ends at VREF $vfinal V, [fmt_a $iop]"
    }
    set vhi [lindex [dict get $cont vrefs] 0]
    set vmid [clasp::measure::value_at [dict get $cont vdds] [dict get $cont vrefs] [dict get $params cont_mid]]
    set regulates [clasp::spec::regulates $vfinal $vmid $vhi [dict get $params vdd]]
    set tol $clasp::spec::state_tolerance
    set second [expr {abs($vplain - $vfinal) > $tol * $vfinal || abs($iplain - $iop) > $tol * $iop}]
    set op [read_op [file join $dir op_all.txt]]
    set eq [equilibrium $op $zero $iop]
    lassign [least_branch [dict get $cont at] $vecs $what] ibranch branch
    # the transients start from the .op at VDD = 0: every node of x1 at 0 V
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
    set settle [dict get $params settle]
    lassign [read_tran [file join $dir startup.txt] [dict get $params stop] $what] times vrefs
    # row 5's figure: "does not start" when the transient ends outside the
    # band (observed); else "does not regulate" when the cell does not
    # regulate at this supply; else the settling time
    set settle_t [settle_time $times $vrefs $vfinal $settle]
    set time $settle_t
    if {$settle_t ne $clasp::spec::no_start && !$regulates} { set time $clasp::spec::no_regulation }
    set m [expr {[dict exists $meas {tran t_settle}] ? [dict get $meas {tran t_settle}] : ""}]
    # the robustness cases
    set robust [dict create]
    foreach c [cases $params] {
        set n [dict get $c name]
        if {[dict get $c file] eq "startup.txt"} {
            set ct $times; set cv $vrefs
        } else {
            lassign [read_tran [file join $dir [dict get $c file]] [dict get $c stop] $what] ct cv
        }
        set r [recovery $ct $cv $vfinal $settle [dict get $c t_ref] [dict get $params limit] [dict get $c t_dip]]
        set mk [expr {[dict get $c file] eq "startup.txt" ? "tran t_settle" : "$n t_settle"}]
        dict set r meas_settle [expr {[dict exists $meas $mk] ? [dict get $meas $mk] : ""}]
        if {[dict get $c kind] eq "brownout"} {
            if {![dict exists $meas "$n v_dip"]} { clasp::gate_fail "$what: ngspice .meas '$n v_dip' missing" }
            dict set r meas_v_dip [dict get $meas "$n v_dip"]
        }
        foreach k {what kind t_ref stop t_dip level} { dict set r $k [dict get $c $k] }
        dict set r points [llength $ct]
        dict set robust $n $r
    }
    return [dict create time $time settle $settle_t vref_final $vfinal i_op $iop vref_end [lindex $vrefs end] \
        vref_hi $vhi vref_mid $vmid regulates $regulates \
        vref_plain $vplain isup_plain $iplain second_state $second \
        equilibrium [dict get $eq verdict] i_hold_max [dict get $eq i_hold_max] \
        hold_max [dict get $eq node_max] v_start_max $vmax meas_time $m points [llength $times] \
        i_branch_min $ibranch branch_min $branch robust $robust]
}

# ---- writers ---------------------------------------------------------------------
proc clasp::bench::startup::write_csv {path res} {
    package require csv
    set lines [list "rival,corner,temp_c,startup_s,settle_s,vref_final_v,i_op_a,vref_1v8_v,regulates,vref_plain_v,isup_plain_a,second_state,vref_end_v,i_branch_min_a,branch_min,equilibrium,i_hold_max_a,hold_node,meas_startup_s,points,run,date"]
    dict for {c f} [dict get $res figures] {
        dict for {t g} [dict get $f temps] {
            set tm [dict get $g time]
            set st [dict get $g settle]
            lappend lines [csv::join [list [dict get $res rival] $c $t \
                [expr {[string is double -strict $tm] ? [format %.6g $tm] : $tm}] \
                [expr {[string is double -strict $st] ? [format %.6g $st] : $st}] \
                [format %.6g [dict get $g vref_final]] [format %.6g [dict get $g i_op]] \
                [format %.6g [dict get $g vref_hi]] [expr {[dict get $g regulates] ? "yes" : "no"}] \
                [format %.6g [dict get $g vref_plain]] [format %.6g [dict get $g isup_plain]] \
                [expr {[dict get $g second_state] ? "yes" : "no"}] \
                [format %.6g [dict get $g vref_end]] \
                [fmt_opt [dict get $g i_branch_min]] [dict get $g branch_min] \
                [dict get $g equilibrium] \
                [format %.6g [dict get $g i_hold_max]] [dict get $g hold_max] \
                [dict get $g meas_time] [dict get $g points] [dict get $res run] [dict get $res date]]]
        }
    }
    clasp::write_file $path "[join $lines \n]\n"
}

# robustness.csv: one line per corner, temperature and case.
proc clasp::bench::startup::write_robust_csv {path res} {
    package require csv
    set lines [list "rival,corner,temp_c,case,condition,t_ref_s,verdict,time_s,meas_settle_s,vref_end_v,v_dip_v,meas_v_dip_v,points,run,date"]
    dict for {c f} [dict get $res figures] {
        dict for {t g} [dict get $f temps] {
            dict for {n r} [dict get $g robust] {
                set tm [dict get $r time]
                lappend lines [csv::join [list [dict get $res rival] $c $t $n [dict get $r what] \
                    [format %.6g [dict get $r t_ref]] [dict get $r verdict] \
                    [expr {$tm eq "" ? "" : [format %.6g $tm]}] [dict get $r meas_settle] \
                    [format %.6g [dict get $r vref_end]] \
                    [expr {[dict get $r v_dip] eq "" ? "" : [format %.6g [dict get $r v_dip]]}] \
                    [expr {[dict exists $r meas_v_dip] ? [dict get $r meas_v_dip] : ""}] \
                    [dict get $r points] [dict get $res run] [dict get $res date]]]
            }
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

proc clasp::bench::startup::zero_text {res} {
    set parts {}
    foreach z [dict get $res zero] {
        lassign $z n how why
        lappend parts "$n at [string toupper $how] ($why)"
    }
    return "zero-current state: [join $parts {, }]"
}

# robust_cell: a case's entry in the table: the time, or the verdict's word
proc clasp::bench::startup::robust_cell {r} {
    switch -- [dict get $r verdict] {
        recovers { return [time_text [dict get $r time]] }
        late { return "[time_text [dict get $r time]] (late)" }
        default { return [dict get $r verdict] }
    }
}

proc clasp::bench::startup::case_names {res} {
    return [lmap c [cases [dict get $res params]] {dict get $c name}]
}
proc clasp::bench::startup::case_what {res} {
    return [lmap c [cases [dict get $res params]] {dict get $c what}]
}

proc clasp::bench::startup::table_text {res} {
    set p [dict get $res params]
    set out "start-up bench, [dict get $res rival] ([dict get $res run], [dict get $res date]); [clasp::bench::startup::load_text $p] on VREF; VDD ramped 0 to [dict get $p vdd] V in [time_text [dict get $p ramp]], run to [time_text [dict get $p stop]]; final value: the regulating state at [dict get $p vdd] V (continuation from [dict get $p cont_hi] V)\n"
    append out "[zero_text $res]\n"
    append out [format "%-6s %6s %-20s %12s %12s %14s %10s %10s %18s\n" corner temp "zero-current state" "max I held" "I operating" "least branch" "VREF fin" "VREF end" "start-up"]
    dict for {c f} [dict get $res figures] {
        dict for {t g} [dict get $f temps] {
            set lb [expr {[dict get $g i_branch_min] eq "" ? "-" : "[format %.3g [dict get $g i_branch_min]] [dict get $g branch_min]"}]
            append out [format "%-6s %4s C %-20s %12s %12s %14s %8.4f V %8.4f V %18s\n" $c $t [dict get $g equilibrium] \
                [format %.3g [dict get $g i_hold_max]] [format %.3g [dict get $g i_op]] $lb \
                [dict get $g vref_final] [dict get $g vref_end] [time_text [dict get $g time]]]
            if {[dict get $g second_state]} {
                append out "       another DC state at [dict get $p vdd] V: plain .op VREF [format %.4f [dict get $g vref_plain]] V at [fmt_a [dict get $g isup_plain]]; regulating VREF [format %.4f [dict get $g vref_final]] V at [fmt_a [dict get $g i_op]]\n"
            }
            if {![dict get $g regulates]} {
                append out "       does not regulate at [dict get $p vdd] V: VREF [format %.4f [dict get $g vref_final]] V against [format %.4f [dict get $g vref_hi]] V at [dict get $p cont_hi] V, outside row 3's limit\n"
            }
        }
    }
    append out "(the zero-current state is an equilibrium where every holding source and the held copy's supply carry under [expr {$clasp::spec::equilibrium_fraction * 100}] % of the operating current)\n"
    append out "start-up robustness (gates nothing; time after the supply is back at [dict get $p vdd] V; recovers within [time_text [dict get $p limit]]):\n"
    append out [format "%-6s %6s" corner temp]
    foreach w [case_what $res] { append out [format " %16s" $w] }
    append out "\n"
    dict for {c f} [dict get $res figures] {
        dict for {t g} [dict get $f temps] {
            append out [format "%-6s %4s C" $c $t]
            foreach n [case_names $res] { append out [format " %16s" [robust_cell [dict get $g robust $n]]] }
            append out "\n"
        }
    }
    append out [clasp::bench::rows_text $res]
    return $out
}

proc clasp::bench::startup::load_text {p} {
    return "[format %g [expr {[dict get $p load] * 1e12}]] pF"
}

proc clasp::bench::startup::table_md {res} {
    set p [dict get $res params]
    set out "# [dict get $res rival] start-up bench\n\nRun: `[dict get $res run]` on [dict get $res date]; cell [dict get $res cell] of `[file tail [dict get $res dut]]`. [load_text $p] on VREF (row 4's load). VDD ramped from 0 to [dict get $p vdd] V in [time_text [dict get $p ramp]] from all nodes at 0 V, run to [time_text [dict get $p stop]]; start-up time: after which VREF stays within [pct [dict get $p settle]] of its regulating value at [dict get $p vdd] V (continuation of the operating point from [dict get $p cont_hi] V down to [dict get $p vdd] V). Equilibrium proof at VDD = [dict get $p vdd] V: each node held where the zero-current state puts it (a node on nfet gates only at VSS, on pfet gates only at VDD, any other node free); that state is an equilibrium when every holding source and the held copy's supply carry less than [expr {$clasp::spec::equilibrium_fraction * 100}] % of the operating supply current. [zero_text $res].\n\n"
    append out "| corner | temperature (C) | zero-current state | greatest held current (A) | operating current (A) | least transistor current (A) | final VREF (V) | VREF at the end (V) | start-up |\n|---|---|---|---|---|---|---|---|---|\n"
    set notes {}
    dict for {c f} [dict get $res figures] {
        dict for {t g} [dict get $f temps] {
            set lb [expr {[dict get $g i_branch_min] eq "" ? "-" : "[format %.3g [dict get $g i_branch_min]] ([dict get $g branch_min])"}]
            append out [format "| %s | %s | %s | %.3g | %.3g | %s | %.4f | %.4f | %s |\n" $c $t [dict get $g equilibrium] \
                [dict get $g i_hold_max] [dict get $g i_op] $lb [dict get $g vref_final] [dict get $g vref_end] \
                [time_text [dict get $g time]]]
            if {[dict get $g second_state]} {
                lappend notes "$c, $t C: another DC state at [dict get $p vdd] V: a plain .op gives VREF [format %.4f [dict get $g vref_plain]] V at [fmt_a [dict get $g isup_plain]], the regulating state VREF [format %.4f [dict get $g vref_final]] V at [fmt_a [dict get $g i_op]]."
            }
            if {![dict get $g regulates]} {
                lappend notes "$c, $t C: does not regulate at [dict get $p vdd] V: VREF [format %.4f [dict get $g vref_final]] V against [format %.4f [dict get $g vref_hi]] V at [dict get $p cont_hi] V, outside row 3's limit."
            }
        }
    }
    if {[llength $notes]} { append out "\n[join $notes \n\n]\n" }
    append out "\nStart-up robustness (gates nothing; the time after which VREF stays within [pct [dict get $p settle]] of its final value, counted from the instant the supply is back at [dict get $p vdd] V; a case recovers within [time_text [dict get $p limit]]; brown-outs: the running cell's VDD dropped in [time_text [dict get $p edge]], held [time_text [dict get $p hold]], raised in [time_text [dict get $p edge]]):\n\n"
    append out "| corner | temperature (C) | [join [case_what $res] { | }] |\n|---|---|[string repeat ---| [llength [case_what $res]]]\n"
    dict for {c f} [dict get $res figures] {
        dict for {t g} [dict get $f temps] {
            append out "| $c | $t | [join [lmap n [case_names $res] {robust_cell [dict get $g robust $n]}] { | }] |\n"
        }
    }
    append out "\n[clasp::bench::rows_md $res]"
    return $out
}
