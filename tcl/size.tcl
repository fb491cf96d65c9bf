# size: the weak-inversion hand analysis of a rival, sized for a supply and a
# total current, and held against ngspice.
#
#   tclsh clasp.tcl size <rival> ?-vdd 1.2? ?-itotal 200n? ?-corner tt?
#
# Steps:
#  1. the rival's schematic (xschem/<rival>.sch) is netlisted; its devices,
#     their lengths and their ratios are the starting point;
#  2. every device geometry is swept alone in ngspice at the corner and at
#     three temperatures (tcl/devparams.tcl); the parameters of each device
#     (n, Vth and its temperature slope, the specific current, the Early
#     voltage) are read at its own operating current and source-body voltage;
#  3. the thesis's equations (tcl/weakinv.tcl) give the operating point, and
#     the sizing chooses each device's W (and m, and the resistor's length)
#     so that the branch currents sum to -itotal at -vdd and 27 degC, with
#     the temperature slope of VREF ((3-14) for anvr, (3-25) for npvr and
#     npcvr) as near zero as the equation allows, inside the size limits
#     below; the lengths are the schematic's;
#  4. what the analysis implies for rows 1, 3, 4 and 5 of the specification
#     is printed beside each row's limit;
#  5. the sized netlist is simulated by ngspice: .op at three temperatures
#     for the slope of V_PTAT, .op for the supply current and VREF, .ac at
#     1 Hz for the supply gain.  Each hand figure must lie within 20 % of
#     ngspice's (the study brief, section "what stands behind each
#     command"); a pair that does not is printed as a miss, stands on the
#     unmet list, and `size` exits 1.
#
# With -sch FILE.sch the rival's equations are applied to that schematic (a
# design attempt of the rival's form, e.g. xschem/attempts/npvr_thesis.sch)
# in place of xschem/<rival>.sch; its outputs go to <build>/<cell>/size/.
#
# Outputs in <build>/<rival>/size/ (a failed run is kept beside it as
# size.failed): report.md, crosscheck.csv, sizes.csv, sized.spice and the
# ngspice folders.  The device sweeps are cached in <build>/size/params/.

foreach f {devparams weakinv lvs spec} {
    source [file join [file dirname [info script]] $f.tcl]
}

namespace eval clasp::size {
    # the cross-check tolerance of the study brief
    variable tolerance 0.20
    # size limits of one unit (um) and of the number of units
    variable w_min 0.42
    variable w_max 20.0
    variable m_max 40
    # the resistor: res_xhigh_po_0p35 length limits (um), number in series
    variable r_lmin 0.5
    variable r_lmax 200.0
    variable r_mult_max 20
    # the devices each rival's equations name, by kind
    variable roles {
        anvr  {mos {M1 M2 M3 M4} res {R1} cap {}}
        npvr  {mos {M1 M2 M3 M4 M5 M6 M7 M8} res {} cap {}}
        npcvr {mos {M1 M2 M3 M4 M5 M6 M7 M8} res {} cap {C1 C2}}
    }
    # the node that is V_PTAT in each rival (the thesis's V_DD - V_CTAT):
    # anvr V_GS1 (section 3.1.1, (3-7)); npvr and npcvr V_G3 ((3-19))
    variable ptat_node {anvr n1 npvr n3 npcvr n3}
}

proc clasp::cmd::size {args} {
    set usage "size <rival> ?-vdd 1.2? ?-itotal 200n? ?-corner tt? ?-sch FILE.sch?"
    if {[llength $args] < 1} { clasp::usage_error "usage: tclsh clasp.tcl $usage" }
    set rival [lindex $args 0]
    if {[string index $rival 0] eq "-"} { clasp::usage_error "usage: tclsh clasp.tcl $usage" }
    set rival [clasp::size::rival $rival]
    set rest [lrange $args 1 end]
    set opts [clasp::getopts rest {
        {vdd.arg 1.2 "supply, V"}
        {itotal.arg 200n "total supply current, A (SI suffix allowed)"}
        {corner.arg tt "process corner"}
        {sch.arg "" "a schematic of the rival's form other than xschem/<rival>.sch (a design attempt)"}
    } $usage]
    if {[llength $rest] > 0} { clasp::usage_error "unexpected argument '[lindex $rest 0]' (usage: $usage)" }
    set vdd [clasp::number -vdd [dict get $opts vdd]]
    if {$vdd <= 0 || $vdd > 1.8} { clasp::usage_error "-vdd must lie above 0 and at most 1.8 V (the devices' rating), got $vdd" }
    set itotal [clasp::size::si_number -itotal [dict get $opts itotal]]
    if {$itotal <= 0 || $itotal > 1e-3} { clasp::usage_error "-itotal must lie above 0 and at most 1 mA, got [dict get $opts itotal]" }
    set corner [clasp::corners [dict get $opts corner]]
    if {[llength $corner] != 1} { clasp::usage_error "-corner takes one corner, got '$corner'" }
    foreach tool {xschem ngspice} { clasp::need_tool $tool }
    clasp::kit_root

    set run "tclsh clasp.tcl size $rival -vdd $vdd -itotal [dict get $opts itotal] -corner $corner"
    set sch [dict get $opts sch]
    if {$sch eq ""} {
        set sch [file join $clasp::root xschem $rival.sch]
        set cell $rival
    } else {
        if {![file isfile $sch] || [file extension $sch] ne ".sch"} { clasp::usage_error "missing file: $sch (an xschem .sch)" }
        set sch [file normalize $sch]
        set cell [file rootname [file tail $sch]]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} { clasp::usage_error "bad cell name '$cell' (the schematic's file name)" }
        append run " -sch [string map [list $clasp::root/ {}] $sch]"
    }
    set final [file join [clasp::build_dir] $cell size]
    file mkdir [file dirname $final]
    set stage [clasp::stage_dir $final]
    if {[catch {clasp::size::flow $rival $vdd $itotal $corner $stage $run $sch $cell} res opts2]} {
        file delete -force $final.failed
        file rename -force $stage $final.failed
        set code [dict get $opts2 -errorcode]
        if {![string match {CLASP *} $code]} { return -options $opts2 $res }
        return -code error -errorcode $code "[lindex [split $res \n] 0] (this run is kept in $final.failed)"
    }
    clasp::publish $stage $final
    puts [dict get $res text]
    puts "report: [file join $final report.md]"
    if {[dict exists $res covered] && ![dict get $res covered]} {
        clasp::gate_fail "size $rival: the hand analysis does not cover this cell ([dict get $res reason])"
    }
    if {[llength [dict get $res misses]]} {
        clasp::gate_fail "size $rival: hand analysis and ngspice differ by more than 20 % for: [join [dict get $res misses] {, }]"
    }
    return 0
}

# rival: a rival of the study whose schematic is drawn.
proc clasp::size::rival {name} {
    if {$name ni $clasp::rivals_all} {
        clasp::usage_error "unknown rival '$name' (known: [join $clasp::rivals_all {, }])"
    }
    if {![file exists [file join $clasp::root xschem $name.sch]]} {
        clasp::usage_error "rival '$name' is not drawn yet (no xschem/$name.sch; it stands on the unmet list)"
    }
    return $name
}

# si_number: a number with an optional SI suffix (f p n u m k), e.g. 200n.
proc clasp::size::si_number {what v} {
    set s [string trim $v]
    set mult 1.0
    if {[regexp {^([-+0-9.eE]+)([fpnumk])$} $s -> num suf]} {
        set s $num
        set mult [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3} $suf]
    }
    clasp::number $what $s
    return [expr {$s * $mult}]
}

# ---- the netlist ---------------------------------------------------------------
# devices: dict name -> {kind mos|res|cap type nfet|pfet model nodes {...}
# w l m ...} of the cell's devices (m counts units: m times mult).
proc clasp::size::devices {spice rival} {
    set subs [clasp::lvs::subckts [clasp::read_file $spice]]
    if {![dict exists $subs $rival]} { clasp::gate_fail "no .subckt $rival in [file tail $spice]" }
    set out [dict create]
    foreach card [dict get $subs $rival cards] {
        lassign [clasp::lvs::instance $card] name nodes ref params
        set name [string toupper [string range $name 1 end]]
        set d [dict create nodes $nodes model $ref params $params]
        set m 1
        foreach k {mult m} {
            if {[dict exists $params $k]} { set m [clasp::lvs::spice_number "$k of $name" [dict get $params $k]] }
        }
        switch -glob -- $ref {
            sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
                set type [expr {[string match *nfet* $ref] ? "nfet" : "pfet"}]
                foreach k {w l} {
                    if {![dict exists $params $k]} { clasp::gate_fail "device $name has no $k" }
                }
                set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
                if {$nf != 1} { clasp::gate_fail "device $name has nf $nf; the hand analysis takes nf 1 units" }
                dict set d kind mos
                dict set d type $type
                dict set d w [clasp::lvs::spice_number "w of $name" [dict get $params w]]
                dict set d l [clasp::lvs::spice_number "l of $name" [dict get $params l]]
            }
            sky130_fd_pr__res_xhigh_po* {
                if {![dict exists $params l]} { clasp::gate_fail "resistor $name has no l" }
                dict set d kind res
                dict set d l [clasp::lvs::spice_number "l of $name" [dict get $params l]]
            }
            sky130_fd_pr__cap_mim_m3_1 {
                foreach k {w l} {
                    if {![dict exists $params $k]} { clasp::gate_fail "capacitor $name has no $k" }
                }
                dict set d kind cap
                dict set d w [clasp::lvs::spice_number "w of $name" [dict get $params w]]
                dict set d l [clasp::lvs::spice_number "l of $name" [dict get $params l]]
            }
            default { clasp::gate_fail "device $name: model $ref is not one of the study's four" }
        }
        dict set d m [expr {int(round($m))}]
        dict set out $name $d
    }
    return $out
}

# check_devices: the devices the rival's equations name are all there, of
# the right kind.
proc clasp::size::check_devices {rival devs} {
    variable roles
    foreach kind {mos res cap} {
        foreach n [dict get $roles $rival $kind] {
            if {![dict exists $devs $n]} { clasp::gate_fail "$rival: the schematic has no $n (the equations need it)" }
            if {[dict get $devs $n kind] ne $kind} { clasp::gate_fail "$rival: $n is not a [dict get {mos transistor res resistor cap capacitor} $kind]" }
        }
    }
}

# thesis_form_missing: the devices the rival's equations name that the cell
# does not have as the right kind ({} for a cell of the thesis's form).
proc clasp::size::thesis_form_missing {rival devs} {
    variable roles
    set out {}
    foreach kind {mos res cap} {
        foreach n [dict get $roles $rival $kind] {
            if {![dict exists $devs $n] || [dict get $devs $n kind] ne $kind} { lappend out $n }
        }
    }
    return $out
}

# not_covered: a cell that is not the thesis's form (a redesign): the
# thesis's equations do not cover it and size says so plainly, term by
# term, instead of a figure.  Writes report.md and coverage.csv
# (rival,covered,reason,run,date); the unmet list reads the latter.
proc clasp::size::not_covered {rival sch devs missing stage run date} {
    set eqs [dict get {
        anvr  "(3-8) to (3-14): V_PTAT = VDD - V_GS3, V_GS1 = VDD/2 - ..., the temperature slope of VREF"
        npvr  "(3-17) to (3-25): VREF = VDD/3 + ..., its temperature slope (3-25); (3-28) to (3-32): the supply gain"
        npcvr "(3-17) to (3-25) and (3-28) to (3-32) as for npvr"
    } $rival]
    set names {}
    dict for {n d} $devs {
        set k [dict get $d kind]
        if {$k eq "mos"} { set k [dict get $d type] }
        lappend names "$n ($k)"
    }
    set rel [string map [list $clasp::root/ {}] $sch]
    set reason "$rel is not the thesis's form of $rival (it has no [join $missing {, }] as the equations name them)"
    set text "size $rival ($run, $date)\n"
    append text "cell: $rel; devices: [join $names {, }]\n"
    append text "$reason.\n"
    append text "Not covered by this hand analysis: the thesis's equations $eqs; with them the operating point, the slope of V_PTAT, the supply gain, the supply current, VREF, the sizing and the four hand/ngspice pairs of the cross-check. No hand figure is given for this cell.\n"
    append text "The thesis's form stays analysed as a design attempt: tclsh clasp.tcl size $rival -sch xschem/attempts/${rival}_thesis.sch\n"
    clasp::write_file [file join $stage report.md] "# size $rival\n\n```\n$text```\n"
    package require csv
    clasp::write_file [file join $stage coverage.csv] \
        "rival,covered,reason,run,date\n[csv::join [list $rival no $reason $run $date]]\n"
    return [dict create text $text misses {} rows {} sizes {} covered 0 reason $reason]
}

# resize: the netlist text with the named devices' W, L, m / L, mult /
# W, L, MF, m replaced by those in sizes (dict name -> {w l m}).
proc clasp::size::resize {text sizes} {
    set out {}
    set lines [split $text \n]
    # join continuation lines first, so that each card is one line
    set cards {}
    foreach line $lines {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend cards $line
        }
    }
    set done {}
    foreach c $cards {
        if {[regexp -nocase {^\s*x(\S+)\s} $c -> name] && [dict exists $sizes [string toupper $name]]} {
            set s [dict get $sizes [string toupper $name]]
            set words [clasp::lvs::card_words $c]
            set new {}
            foreach w $words {
                if {[regexp -nocase {^(w|l|m|mult|mf)=} $w -> k]} {
                    set k [string tolower $k]
                    switch -- $k {
                        w { if {[dict exists $s w]} { set w "W=[dict get $s w]" } }
                        l { set w "L=[dict get $s l]" }
                        m - mult - mf { set w "$k=[dict get $s m]" }
                    }
                }
                lappend new $w
            }
            lappend out [join $new " "]
            lappend done [string toupper $name]
        } else {
            lappend out $c
        }
    }
    foreach n [dict keys $sizes] {
        if {$n ni $done} { clasp::gate_fail "resize: no device $n in the netlist" }
    }
    return [join $out \n]
}

# ---- device parameters at an operating point -----------------------------------
# A "bench" of parameters: the device sweeps of the current geometries and
# the passive values, kept in a dict ctx.

proc clasp::size::geometry {d} {
    return [list [dict get $d type] [dict get $d w] [dict get $d l]]
}

# load: device sweeps of every MOS geometry of sizes and the values of the
# passives, at corner; returns ctx.
proc clasp::size::load {rival sizes devs corner cachedir} {
    set geoms {}
    dict for {n s} $sizes {
        if {[dict get $devs $n kind] eq "mos"} {
            lappend geoms [list [dict get $devs $n type] [dict get $s w] [dict get $s l]]
        }
    }
    set data [clasp::devparams::extract $geoms $corner [file join $cachedir $corner]]
    set passives [passives $rival $sizes $devs $corner [file join $cachedir $corner]]
    return [dict create sizes $sizes devs $devs data $data passives $passives corner $corner]
}

# par: device name at temperature index ti, source-body voltage vsb and
# current cur (the whole device): dict n vth is (whole device) s va vgs;
# clamped: the current was moved into the range the sweep can read (the
# caller iterates; a final solution must not be clamped).
proc clasp::size::par {ctx name ti vsb cur} {
    set s [dict get $ctx sizes $name]
    set type [dict get $ctx devs $name type]
    set m [dict get $s m]
    set k [clasp::devparams::key $type [dict get $s w] [dict get $s l]]
    set data [dict get $ctx data $k]
    set unit [expr {$cur / double($m)}]
    set ispec0 [clasp::devparams::ispec_at $data $vsb "$name"]
    set o [clasp::devparams::op $data $ti $vsb $unit $name $ispec0]
    return [dict create n [dict get $o n] vth [dict get $o vth] is [expr {[dict get $o ispec] * $m}] \
        vgs [dict get $o vgs] unit_ispec [dict get $o ispec] nsub [dict get $o nsub] cur $cur vsb $vsb]
}

# range: the whole device's readable current range at ti and vsb.
proc clasp::size::range {ctx name ti vsb} {
    set s [dict get $ctx sizes $name]
    set k [clasp::devparams::key [dict get $ctx devs $name type] [dict get $s w] [dict get $s l]]
    lassign [clasp::devparams::readable [dict get $ctx data $k] $ti $vsb "$name"] lo hi
    set m [dict get $s m]
    return [list [expr {$lo * $m}] [expr {$hi * $m}]]
}

# passives: the resistors' values at the three temperatures and the
# capacitors' values, from one ngspice run of each passive alone.
proc clasp::size::passives {rival sizes devs corner dir} {
    set items {}
    dict for {n s} $sizes {
        set kind [dict get $devs $n kind]
        if {$kind eq "res"} { lappend items [list $n res [dict get $devs $n model] [dict get $s l] [dict get $s m]] }
        if {$kind eq "cap"} { lappend items [list $n cap [dict get $devs $n model] [dict get $s w] [dict get $s l] [dict get $s m]] }
    }
    if {[llength $items] == 0} { return [dict create] }
    return [clasp::devparams::passives $items $corner $dir]
}

# ---- the hand solution of each rival ------------------------------------------------
# solve: the rival's equations at vdd and temperature index ti, iterated
# until the devices' parameters (read at their own currents and source-body
# voltages) and the operating point agree.  Returns dict op (the equations'
# result) p (the device parameters used).
proc clasp::size::solve {rival ctx vdd ti {strict 1}} {
    set tc [lindex $clasp::devparams::temps $ti]
    set state [initial $rival]
    for {set it 0} {$it < 200} {incr it} {
        set p [dict create]
        set clamped {}
        dict for {name cv} [uses $rival $state] {
            lassign $cv cur vsb
            lassign [range $ctx $name $ti $vsb] lo hi
            if {$cur < $lo} { set cur $lo; lappend clamped "$name below [format %.3g $lo] A" }
            if {$cur > $hi} { set cur $hi; lappend clamped "$name above [format %.3g $hi] A" }
            dict set p $name [par $ctx $name $ti $vsb $cur]
        }
        if {$rival eq "anvr"} {
            dict set p R [dict get $ctx passives R1 r $ti]
            dict set p dR 0.0
            set op [clasp::weakinv::anvr $p $vdd $tc]
        } else {
            set op [clasp::weakinv::npvr $p $vdd $tc]
        }
        set new [next_state $rival $op]
        set moved 0.0
        dict for {k v} $new {
            set o [dict get $state $k]
            if {[string match i* $k]} {
                set d [expr {abs(log($v / $o))}]
                dict set state $k [expr {exp(log($o) + 0.6 * (log($v) - log($o)))}]
            } else {
                set d [expr {abs($v - $o)}]
                dict set state $k [expr {$o + 0.6 * ($v - $o)}]
            }
            if {$d > $moved} { set moved $d }
        }
        if {$moved < 1e-7} {
            if {[llength $clamped] && $strict} {
                clasp::gate_fail "$rival at [format %g $vdd] V, $tc C: the weak-inversion law cannot be read at the operating point ([join $clamped {; }])"
            }
            return [dict create op $op p $p clamped $clamped]
        }
    }
    clasp::gate_fail "$rival at [format %g $vdd] V, $tc C: the hand solution did not settle in 200 steps"
}

proc clasp::size::initial {rival} {
    if {$rival eq "anvr"} { return [dict create i1 1e-9 i2 1e-9 vsb3 0.3 vsb4 0.5] }
    return [dict create ib 1e-9 io 1e-9 vsb3 0.2 vsb7 0.2]
}

# uses: dict device -> {current vsb} from a state
proc clasp::size::uses {rival st} {
    if {$rival eq "anvr"} {
        return [dict create M1 [list [dict get $st i1] 0.0] M3 [list [dict get $st i1] [dict get $st vsb3]] \
            M2 [list [dict get $st i2] 0.0] M4 [list [dict get $st i2] [dict get $st vsb4]]]
    }
    return [dict create M1 [list [dict get $st ib] 0.0] M3 [list [dict get $st ib] [dict get $st vsb3]] \
        M6 [list [dict get $st ib] 0.0] M5 [list [dict get $st ib] 0.0] \
        M7 [list [dict get $st io] [dict get $st vsb7]] M8 [list [dict get $st io] 0.0]]
}

proc clasp::size::next_state {rival op} {
    if {$rival eq "anvr"} {
        return [dict create i1 [dict get $op i1] i2 [dict get $op i2] \
            vsb3 [max0 [dict get $op vsb3]] vsb4 [max0 [dict get $op vsb4]]]
    }
    return [dict create ib [dict get $op ib] io [dict get $op io] \
        vsb3 [max0 [dict get $op vsb3]] vsb7 [max0 [dict get $op vsb7]]]
}

proc clasp::size::max0 {v} { expr {$v < 0 ? 0.0 : $v} }

# analyse: the full hand analysis at the current sizes: the solution at the
# three temperatures, each device's threshold slope (between the two ends
# of the range, read at its operating points there), the slopes of V_PTAT
# and VREF, the supply gain, and for npcvr the output pole.
proc clasp::size::analyse {rival ctx vdd {strict 1}} {
    set temps $clasp::devparams::temps
    set ti0 1
    set tc0 [lindex $temps $ti0]
    set sol [dict create]
    foreach ti {0 1 2} { dict set sol $ti [solve $rival $ctx $vdd $ti $strict] }
    set p [dict get $sol $ti0 p]
    set t1 [lindex $temps 0]
    set t2 [lindex $temps 2]
    # threshold slope of each device, as the thesis's (3-15) takes it: n
    # and I_S held at their 27 C values, Vth(T) = V_GS(T) - n V_T(T)
    # ln(I(T) / I_S) at the device's own operating point at each end of
    # the range; with these, the slopes of (3-10), (3-14), (3-19) and
    # (3-25) are the slopes of the equations solved at the two ends
    dict for {name d} $p {
        if {$name in {R dR}} continue
        set n0 [dict get $d n]
        set is0 [dict get $d is]
        set vth {}
        foreach ti {0 2} {
            set e [dict get $sol $ti p $name]
            set tc [lindex $temps $ti]
            lappend vth [expr {[dict get $e vgs] - $n0 * [clasp::weakinv::vt $tc] * log([dict get $e cur] / $is0)}]
        }
        dict set p $name s [expr {([lindex $vth 1] - [lindex $vth 0]) / double($t2 - $t1)}]
    }
    set op [dict get $sol $ti0 op]
    set res [dict create sol $sol p $p op $op]
    if {$rival eq "anvr"} {
        set r1 [dict get $ctx passives R1 r 0]
        set r2 [dict get $ctx passives R1 r 2]
        dict set p dR [expr {($r2 - $r1) / double($t2 - $t1)}]
        if {[dict exists $ctx passives R1 r_ngspice]} {
            set q [dict get $ctx passives R1 r_ngspice]
            dict set res r_ngspice [list [dict get $q 1] [expr {([dict get $q 2] - [dict get $q 0]) / double($t2 - $t1)}]]
        }
        dict set res slopes [clasp::weakinv::anvr_slopes $p $op $tc0]
        dict set res gain [dict create gain [clasp::weakinv::anvr_gain $p $op $tc0]]
    } else {
        # Early voltages at the operating V_DS: M1 a diode, M5 across VDD - V_G3,
        # M7 across VDD - VREF
        set vt [clasp::weakinv::vt $tc0]
        foreach {name cur vds} [list M1 [dict get $op ib] [dict get $op vgs1] \
                                     M5 [dict get $op ib] [expr {$vdd - [dict get $op vg3]}] \
                                     M7 [dict get $op io] [dict get $op vds7]] {
            dict set p $name va [early $ctx $name $cur $vds]
        }
        dict set res slopes [clasp::weakinv::npvr_slopes $p $tc0]
        dict set res gain [clasp::weakinv::npvr_gain $p $op $tc0]
        if {$rival eq "npcvr"} {
            set c2 [dict get $ctx passives C2 c]
            set g [dict get $res gain]
            set fp [clasp::weakinv::output_pole [dict get $g gm7] [dict get $g gm8] [dict get $g ro7] $c2]
            dict set res pole $fp
            dict set res c2 $c2
        }
    }
    dict set res p $p
    return $res
}

proc clasp::size::early {ctx name cur vds} {
    set s [dict get $ctx sizes $name]
    set k [clasp::devparams::key [dict get $ctx devs $name type] [dict get $s w] [dict get $s l]]
    set m [dict get $s m]
    return [clasp::devparams::early [dict get $ctx data $k] [expr {$cur / double($m)}] $vds $name]
}

# ---- sizing -------------------------------------------------------------------------------
# unit: a whole width wt split into m units of at most w_max each.
proc clasp::size::unit {wt} {
    variable w_min
    variable w_max
    variable m_max
    set m [expr {int(ceil($wt / $w_max - 1e-9))}]
    if {$m < 1} { set m 1 }
    set limited ""
    if {$wt >= $w_max * $m_max * 0.999} { set m $m_max; set wt [expr {min($wt, $w_max * $m_max)}]; set limited "at the limit of $m_max units of $w_max um" }
    set w [expr {$wt / $m}]
    if {$w > $w_max} { set w $w_max }
    if {$w < $w_min} { set w $w_min; set limited "at the least width $w_min um" }
    # three significant digits, so that passes that move a width by less
    # than that find its sweeps in the cache
    set w [format %.3g $w]
    if {$w < $w_min} { set w $w_min }
    return [list $w $m $limited]
}

proc clasp::size::scale_width {sizes name k} {
    set s [dict get $sizes $name]
    set wt [expr {[dict get $s w] * [dict get $s m] * $k}]
    lassign [unit $wt] w m lim
    dict set s w $w
    dict set s m $m
    dict set s limited $lim
    dict set sizes $name $s
    return $sizes
}

# size_rival: the sizing loop.  Returns {sizes ctx notes}.
proc clasp::size::size_rival {rival devs vdd itotal corner cachedir} {
    # start from the schematic
    set sizes [dict create]
    dict for {n d} $devs {
        switch -- [dict get $d kind] {
            mos { dict set sizes $n [dict create w [dict get $d w] l [dict get $d l] m [dict get $d m] limited ""] }
            res { dict set sizes $n [dict create l [dict get $d l] m [dict get $d m] limited ""] }
            cap { dict set sizes $n [dict create w [dict get $d w] l [dict get $d l] m [dict get $d m] limited ""] }
        }
    }
    set notes {}
    for {set pass 0} {$pass < 12} {incr pass} {
        set ctx [load $rival $sizes $devs $corner $cachedir]
        # while the sizes move, an operating point outside a sweep's
        # readable range is taken at the range's edge; the final analysis
        # (in flow) allows none
        set a [analyse $rival $ctx $vdd 0]
        set op [dict get $a op]
        set old $sizes
        if {$rival eq "anvr"} {
            # equal branch currents (section 3.2.1): the bias stack M1/M3 and
            # the mirror M2 scaled together to itotal/2 each (M2 as M1, the
            # schematic's ratio M3:M1 kept); then M4 alone sets the ratio
            # P4/P2 of the PTAT term of (3-14) so that (3-14) is zero, with
            # R1 as drawn
            set k [expr {$itotal / [dict get $op itotal]}]
            foreach n {M1 M2 M3} { set sizes [scale_width $sizes $n $k] }
            set sl [dict get $a slopes]
            set n4 [dict get $a p M4 n]
            set shift [expr {-[dict get $sl vref_slope] / ($n4 * $clasp::weakinv::k_q)}]
            set sizes [scale_width $sizes M4 [expr {$k * exp($shift)}]]
        } else {
            # equal branch currents (section 3.3.1): bias stack, its mirror and
            # the output pair each itotal/3
            set ib [dict get $op ib]
            set io [dict get $op io]
            set kb [expr {$itotal / 3.0 / $ib}]
            foreach n {M1 M2 M3 M4 M5 M6} { set sizes [scale_width $sizes $n $kb] }
            # (3-25) zero: the ratio Is7/Is8 that cancels the rest of the slope
            set sl [dict get $a slopes]
            set p [dict get $a p]
            set n7 [dict get $p M7 n]; set n8 [dict get $p M8 n]
            set coef [expr {$n7 * $n8 / ($n7 + $n8) * $clasp::weakinv::k_q}]
            set rest [expr {[dict get $sl vref_slope] - [dict get $sl out_ptat]}]
            set want [expr {exp(-$rest / $coef)}]
            set have [expr {[dict get $p M7 is] / [dict get $p M8 is]}]
            # M7 and M8 scaled by a7 and a8 so that Is7/Is8 becomes want and
            # the pair carries itotal/3: the pair's current goes as
            # (a7^n7 a8^n8)^(1/(n7+n8)) (stack_current)
            set q [expr {$want / $have}]
            set M [expr {$n7 + $n8}]
            set a8 [expr {$itotal / 3.0 / $io * pow($q, -$n7 / $M)}]
            set w8 [expr {[dict get $sizes M8 w] * [dict get $sizes M8 m]}]
            set w8max [expr {$clasp::size::w_max * $clasp::size::m_max}]
            if {$w8 * $a8 > $w8max} {
                # M8 at its limit: the current is kept, the ratio is not
                set a8 [expr {$w8max / $w8}]
                set a7 [expr {pow(pow($itotal / 3.0 / $io, $M) / pow($a8, $n8), 1.0 / $n7)}]
                set pair_note "the ratio Is7/Is8 that makes (3-25) zero needs M8 beyond the size limits; M8 is at its limit and M7 carries the pair's current"
            } else {
                set a7 [expr {$a8 * $q}]
            }
            set sizes [scale_width $sizes M8 $a8]
            set sizes [scale_width $sizes M7 $a7]
            if {[info exists pair_note]} { dict set sizes M8 limited $pair_note; unset pair_note }
        }
        if {[sizes_close $old $sizes]} {
            # one more load at the final sizes
            set ctx [load $rival $sizes $devs $corner $cachedir]
            set notes {}
            dict for {n s} $sizes {
                if {[dict get $s limited] ne ""} { lappend notes "$n: [dict get $s limited]" }
            }
            return [list $sizes $ctx $notes]
        }
    }
    lappend notes "the sizing did not settle in 12 passes; the last sizes are analysed"
    set ctx [load $rival $sizes $devs $corner $cachedir]
    return [list $sizes $ctx $notes]
}

proc clasp::size::scale_resistor {sizes name k} {
    variable r_lmin
    variable r_lmax
    variable r_mult_max
    set s [dict get $sizes $name]
    # total length in series (mult units of l each are in parallel in the
    # kit's model: keep mult 1 and lengthen)
    set lt [expr {[dict get $s l] * $k}]
    set lim ""
    if {$lt > $r_lmax} { set lt $r_lmax; set lim "at the longest $r_lmax um" }
    if {$lt < $r_lmin} { set lt $r_lmin; set lim "at the shortest $r_lmin um" }
    dict set s l [expr {round($lt * 100) / 100.0}]
    dict set s limited $lim
    dict set sizes $name $s
    return $sizes
}

proc clasp::size::sizes_close {a b} {
    dict for {n s} $b {
        set o [dict get $a $n]
        foreach k {w l m} {
            if {![dict exists $s $k]} continue
            set x [dict get $o $k]; set y [dict get $s $k]
            if {abs($x - $y) > 0.02 * max(abs($x), abs($y)) + 0.005} { return 0 }
        }
    }
    return 1
}

# ---- the cross-check: ngspice on the sized netlist --------------------------------------
proc clasp::size::crosscheck_deck {rival sized vdd ptat {cell ""}} {
    if {$cell eq ""} { set cell $rival }
    variable ::clasp::devparams::temps
    set d "* CLASP size: cross-check of the hand analysis of $rival\n"
    append d [clasp::model_lines __SECTION__]
    append d ".include [file tail $sized]\n"
    append d "Vdd vdd 0 dc $vdd ac 1\nX1 vdd vref 0 $cell\n"
    append d ".control\n"
    foreach t $temps {
        append d "option temp=$t\nop\n"
        append d "echo CLASP-OP $t vptat \$&v(x1.$ptat)\necho CLASP-OP $t vref \$&v(vref)\necho CLASP-OP $t isup \$&i(vdd)\n"
    }
    append d "option temp=27\nac lin 1 1 1\n"
    append d "let acgain = mag(v(vref))\necho CLASP-AC gain \$&acgain\n"
    append d "echo CLASP-SIZE-DONE\n.endc\n.end\n"
    return $d
}

# parse_crosscheck: the CLASP-OP and CLASP-AC lines of the cross-check log.
# Returns dict {T vptat} {T vref} {T isup} gain; a missing or unparsed line
# fails.
proc clasp::size::parse_crosscheck {log} {
    set out [dict create]
    if {![string match *CLASP-SIZE-DONE* $log]} { clasp::gate_fail "the cross-check run did not finish" }
    foreach line [split $log \n] {
        if {[regexp {^CLASP-OP\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> t name v]} {
            if {![string is double -strict $v]} { clasp::gate_fail "cross-check: unparsed value in '$line'" }
            dict set out $t $name $v
        } elseif {[regexp {^CLASP-AC\s+gain\s+(\S+)\s*$} $line -> v]} {
            if {![string is double -strict $v]} { clasp::gate_fail "cross-check: unparsed value in '$line'" }
            dict set out gain $v
        } elseif {[string match CLASP-OP* $line] || [string match CLASP-AC* $line]} {
            clasp::gate_fail "cross-check: unparsed line '$line'"
        }
    }
    foreach t $clasp::devparams::temps {
        foreach name {vptat vref isup} {
            if {![dict exists $out $t $name]} { clasp::gate_fail "cross-check: no $name at $t C (missing node or a truncated .op)" }
        }
    }
    if {![dict exists $out gain]} { clasp::gate_fail "cross-check: no supply gain at 1 Hz (a truncated .ac)" }
    return $out
}

proc clasp::size::run_crosscheck {rival sized vdd corner dir {cell ""}} {
    variable ptat_node
    file mkdir $dir
    file copy -force $sized [file join $dir [file tail $sized]]
    set deck [string map [list __SECTION__ $corner] [crosscheck_deck $rival $sized $vdd [dict get $ptat_node $rival] $cell]]
    clasp::write_file [file join $dir crosscheck.cir] $deck
    clasp::spiceinit $dir
    set code [clasp::run_tool [list [clasp::need_tool ngspice] -b crosscheck.cir] [file join $dir ngspice.log] $dir {} 600]
    set log [clasp::read_file [file join $dir ngspice.log]]
    if {$code != 0} { clasp::gate_fail "cross-check: ngspice exited $code (see [file join $dir ngspice.log])" }
    return [parse_crosscheck $log]
}

# sim_figures: the compared quantities from the ngspice results.
proc clasp::size::sim_figures {sim} {
    lassign $clasp::devparams::temps t1 t0 t2
    return [dict create \
        ptat_slope [expr {([dict get $sim $t2 vptat] - [dict get $sim $t1 vptat]) / double($t2 - $t1)}] \
        gain [dict get $sim gain] \
        isup [expr {-[dict get $sim $t0 isup]}] \
        vref [dict get $sim $t0 vref]]
}

# hand_figures: the compared hand figures.  The supply gain compared is the
# first-order gain of the large-signal equations ((3-24) for npvr and npcvr,
# "about 1/3"; (3-10) with (3-13) for anvr); the small-signal form of
# (3-32) with each device's own gm and ro is printed beside it.
proc clasp::size::hand_figures {rival a} {
    set op [dict get $a op]
    set g [dict get $a gain]
    return [dict create \
        ptat_slope [dict get $a slopes ptat_slope] \
        gain [expr {[dict exists $g third] ? [dict get $g third] : [dict get $g gain]}] \
        isup [dict get $op itotal] \
        vref [dict get $op vref]]
}

# compare: one hand/ngspice pair against the tolerance: {diff verdict},
# diff = (hand - ngspice) / |ngspice|.  A figure that is not a finite
# number, or an ngspice figure of zero, cannot be compared and fails.
proc clasp::size::compare {what hand sim} {
    variable tolerance
    foreach v [list $hand $sim] {
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            clasp::gate_fail "$what: '$v' is not a finite number"
        }
    }
    if {$sim == 0} { clasp::gate_fail "$what: the ngspice figure is zero, no relative difference" }
    set diff [expr {($hand - $sim) / abs($sim)}]
    return [list $diff [expr {abs($diff) <= $tolerance ? "pass" : "miss"}]]
}

# the compared quantities, in table order: key, label, unit scale and unit
proc clasp::size::quantities {} {
    return {
        ptat_slope "slope of V_PTAT, -40..125 C"   1e3 mV/K
        gain       "supply gain dVREF/dVDD, 1 Hz"   1   V/V
        isup       "supply current, 27 C"           1e9 nA
        vref       "VREF, 27 C"                     1e3 mV
    }
}

# crosscheck_table: rows {key label hand sim diff verdict}; misses.
proc clasp::size::crosscheck_rows {hand sim} {
    set rows {}
    set misses {}
    foreach {key label scale unit} [quantities] {
        lassign [compare $label [dict get $hand $key] [dict get $sim $key]] diff verdict
        lappend rows [list $key $label [dict get $hand $key] [dict get $sim $key] $diff $verdict $scale $unit]
        if {$verdict ne "pass"} { lappend misses $key }
    }
    return [list $rows $misses]
}

# ---- implications for the specification's rows -------------------------------------
# implications: hand figures at the conditions of rows 1, 3, 4 and 5; each
# solve that leaves the weak-inversion law's reach says so instead of a
# figure.
proc clasp::size::implications {rival ctx a} {
    set out [dict create]
    set vref [dict get $a op vref]
    set gain [dict get [hand_figures $rival $a] gain]
    dict set out row3 [clasp::weakinv::line_sensitivity $gain $vref]
    # row 1: supply current at 1.8 V, 125 C; its ratio to that at 1.0 V, -40 C
    set r1 [dict get [clasp::spec::row 1] supply]
    set r5 [dict get [clasp::spec::row 5] supply]
    set hot ""; set cold ""
    if {[catch {solve $rival $ctx $r1 2} s]} { dict set out row1_note [lindex [split $s \n] 0] } else { set hot [dict get $s op] }
    if {[catch {solve $rival $ctx $r5 0} s]} { dict set out row5_note [lindex [split $s \n] 0] } else { set cold [dict get $s op] }
    if {$hot ne ""} { dict set out row1 [dict get $hot itotal] }
    if {$hot ne "" && $cold ne ""} { dict set out ratio [expr {[dict get $hot itotal] / [dict get $cold itotal]}] }
    if {$cold ne ""} {
        # row 5: the least branch current charging the 4 pF load to VREF
        set least [least_branch $rival $cold]
        dict set out least_branch $least
        set load [dict get [clasp::spec::row 4] load]
        dict set out row5 [clasp::weakinv::startup_time $load [dict get $cold vref] $least]
    }
    if {[dict exists $a pole]} {
        dict set out pole [dict get $a pole]
        dict set out row4 [clasp::weakinv::psrr_db $gain [dict get [clasp::spec::row 4] freq] [dict get $a pole]]
    } else {
        # the 4 pF load of row 4 on the output node
        set load [dict get [clasp::spec::row 4] load]
        set vt [clasp::weakinv::vt 27]
        if {$rival eq "anvr"} {
            # the output node VREF is M2's drain: its resistance is ro2 in
            # parallel with R1 and M4 (1/gm4), taken here as R1 + 1/gm4
            set gm4 [expr {[dict get $a op i2] / ([dict get $a p M4 n] * $vt)}]
            set g [expr {1.0 / ([dict get $a p R] + 1.0 / $gm4)}]
            set fp [expr {$g / (2.0 * acos(-1) * $load)}]
        } else {
            set gg [dict get $a gain]
            set fp [clasp::weakinv::output_pole [dict get $gg gm7] [dict get $gg gm8] [dict get $gg ro7] $load]
        }
        dict set out pole $fp
        dict set out row4 [clasp::weakinv::psrr_db $gain [dict get [clasp::spec::row 4] freq] $fp]
    }
    return $out
}

proc clasp::size::least_branch {rival op} {
    if {$rival eq "anvr"} { return [expr {min([dict get $op i1], [dict get $op i2])}] }
    return [expr {min([dict get $op ib], [dict get $op io])}]
}

# ---- the flow -------------------------------------------------------------------------------
proc clasp::size::flow {rival vdd itotal corner stage run {sch ""} {cell ""}} {
    set date [clasp::today]
    if {$sch eq ""} { set sch [file join $clasp::root xschem $rival.sch] }
    if {$cell eq ""} { set cell $rival }
    set net [clasp::xschem_netlist $sch [file join $stage netlist] $cell.spice sim]
    set devs [devices $net $cell]
    set missing [thesis_form_missing $rival $devs]
    if {[llength $missing]} {
        return [not_covered $rival $sch $devs $missing $stage $run $date]
    }
    check_devices $rival $devs
    set cachedir [file join [clasp::build_dir] size params]
    lassign [size_rival $rival $devs $vdd $itotal $corner $cachedir] sizes ctx notes
    set a [analyse $rival $ctx $vdd]
    set imp [implications $rival $ctx $a]
    # the sized netlist and ngspice on it
    set sized [file join $stage sized.spice]
    clasp::write_file $sized [resize [clasp::read_file $net] [dict map {n s} $sizes {
        dict filter $s key w l m
    }]]
    set sim [run_crosscheck $rival $sized $vdd $corner [file join $stage crosscheck] $cell]
    set hand [hand_figures $rival $a]
    set simf [sim_figures $sim]
    lassign [crosscheck_rows $hand $simf] rows misses
    write_csv [file join $stage crosscheck.csv] $rival $rows $run $date
    write_sizes [file join $stage sizes.csv] $devs $sizes
    set text [report_text $rival $vdd $itotal $corner $devs $sizes $notes $a $imp $rows $run $date]
    clasp::write_file [file join $stage report.md] [report_md $text]
    return [dict create text $text misses $misses rows $rows sizes $sizes]
}

proc clasp::size::write_csv {path rival rows run date} {
    package require csv
    set lines [list "rival,quantity,hand,ngspice,difference,verdict,run,date"]
    foreach r $rows {
        lassign $r key label h s diff verdict
        lappend lines [csv::join [list $rival $key [format %.6g $h] [format %.6g $s] [format %.4f $diff] $verdict $run $date]]
    }
    clasp::write_file $path "[join $lines \n]\n"
}

proc clasp::size::write_sizes {path devs sizes} {
    package require csv
    set lines [list "device,model,schematic_w,schematic_l,schematic_m,sized_w,sized_l,sized_m"]
    dict for {n s} $sizes {
        set d [dict get $devs $n]
        set sw [expr {[dict exists $d w] ? [dict get $d w] : ""}]
        set zw [expr {[dict exists $s w] ? [dict get $s w] : ""}]
        lappend lines [csv::join [list $n [dict get $d model] $sw [dict get $d l] [dict get $d m] $zw [dict get $s l] [dict get $s m]]]
    }
    clasp::write_file $path "[join $lines \n]\n"
}

proc clasp::size::fmt {v {f %.4g}} {
    if {$v eq ""} { return "-" }
    return [format $f $v]
}

proc clasp::size::report_text {rival vdd itotal corner devs sizes notes a imp rows run date} {
    set tc0 27
    set out "size $rival: hand analysis at [format %g $vdd] V, [format %g [expr {$itotal*1e9}]] nA total, corner $corner ($run, $date)\n"
    append out "\nsizes (lengths are the schematic's; W per unit, m units)\n"
    append out [format "  %-4s %-30s %18s   %18s\n" dev model "schematic W/L x m" "sized W/L x m"]
    dict for {n s} $sizes {
        set d [dict get $devs $n]
        set model [string map {sky130_fd_pr__ ""} [dict get $d model]]
        if {[dict get $d kind] eq "res"} {
            set sch "L [dict get $d l] x [dict get $d m]"
            set new "L [dict get $s l] x [dict get $s m]"
        } else {
            set sch "[dict get $d w]/[dict get $d l] x [dict get $d m]"
            set new "[dict get $s w]/[dict get $s l] x [dict get $s m]"
        }
        append out [format "  %-4s %-30s %18s   %18s\n" $n $model $sch $new]
    }
    foreach note $notes { append out "  note: $note\n" }
    append out "\ndevice parameters at the operating point, 27 C (n local, Vth so that (3-2) holds there, Is the whole device's specific current, s = dVth/dT over -40..125 C)\n"
    set p [dict get $a p]
    dict for {n d} $p {
        if {$n in {R dR}} continue
        append out [format "  %-3s n %.3f  Vth %.4f V  Is %.4g A  s %+.3f mV/K  V_GS %.4f V%s\n" $n [dict get $d n] \
            [dict get $d vth] [dict get $d is] [expr {[dict get $d s] * 1e3}] [dict get $d vgs] \
            [expr {[dict exists $d va] ? [format "  V_A %.3g V" [dict get $d va]] : ""}]]
    }
    if {[dict exists $p R]} {
        append out [format "  R1 %.4g ohm at 27 C, dR/dT %.4g ohm/K (%.0f ppm/K; the thesis takes R constant)\n" [dict get $p R] [dict get $p dR] \
            [expr {[dict get $p dR] / [dict get $p R] * 1e6}]]
        if {[dict exists $a r_ngspice]} {
            lassign [dict get $a r_ngspice] r0 slope
            append out [format "     the same resistor in libs.tech/ngspice/sky130.lib.spice: %.4g ohm at 27 C, %.0f ppm/K.  ngspice runs the\n     combined library's res_xhigh_po as a behavioural resistor and leaves out the temperature coefficients of\n     its .model line: every temperature figure of this rival from the combined library lacks the resistor's slope\n" $r0 [expr {$slope / $r0 * 1e6}]]
        }
    }
    append out "\n" [terms_text $rival $a $vdd]
    append out "\nwhat the analysis implies for the specification's rows\n"
    append out [implications_text $imp]
    append out "\ncross-check against ngspice on the sized netlist (.op at -40, 27, 125 C; .ac at 1 Hz); limit 20 %\n"
    append out [format "  %-34s %14s %14s %10s  %s\n" quantity hand ngspice difference verdict]
    foreach r $rows {
        lassign $r key label h s diff verdict scale unit
        append out [format "  %-34s %14s %14s %9.1f %%  %s\n" $label "[format %.4g [expr {$h*$scale}]] $unit" \
            "[format %.4g [expr {$s*$scale}]] $unit" [expr {$diff * 100}] $verdict]
    }
    return $out
}

proc clasp::size::terms_text {rival a vdd} {
    set op [dict get $a op]
    set sl [dict get $a slopes]
    set out "equations at 27 C (each term in mV; each device's own n, reducing to the thesis's form with one n)\n"
    if {$rival eq "anvr"} {
        append out [format "  (3-10) V_GS1 = V_PTAT = %.2f  = n1/(n1+n3) VDD %.2f + PTAT n1n3/(n1+n3) V_T ln(Is3/Is1) %.2f + thresholds n3/N Vth1 - n1/N Vth3 %.2f\n" \
            [expr {[dict get $op vgs1]*1e3}] [expr {[dict get $op t_vdd]*1e3}] [expr {[dict get $op t_ptat]*1e3}] [expr {[dict get $op t_vth]*1e3}]]
        append out [format "         (3-10) as printed, -(Vth1 - Vth3)/2, gives %.2f\n" [expr {[dict get $op vgs1_printed]*1e3}]]
        append out [format "  (3-13) VREF = %.2f  = VDD terms %.2f + PTAT %.2f + thresholds %.2f + resistor (-I_D2 R) %.2f\n" \
            [expr {[dict get $op vref]*1e3}] [expr {[dict get $op r_vdd]*1e3}] [expr {[dict get $op r_ptat]*1e3}] \
            [expr {[dict get $op r_vth]*1e3}] [expr {[dict get $op r_res]*1e3}]]
        append out [format "  branch currents I_D1 %.4g nA, I_D2 %.4g nA\n" [expr {[dict get $op i1]*1e9}] [expr {[dict get $op i2]*1e9}]]
        append out [format "  slope of V_PTAT (3-10): %.4f mV/K = PTAT %.4f + thresholds %.4f\n" \
            [expr {[dict get $sl ptat_slope]*1e3}] [expr {[dict get $sl ptat_term]*1e3}] [expr {[dict get $sl vth_term]*1e3}]]
        append out [format "  (3-14) dVREF/dT = %.4f mV/K = PTAT %.4f + thresholds %.4f + resistor (-R dI_D2/dT) %.4f + resistor's own slope (-I_D2 dR/dT) %.4f\n" \
            [expr {[dict get $sl vref_slope]*1e3}] [expr {[dict get $sl vref_ptat]*1e3}] [expr {[dict get $sl vref_vth]*1e3}] \
            [expr {[dict get $sl vref_res]*1e3}] [expr {[dict get $sl vref_dr]*1e3}]]
        append out [format "  supply gain from (3-10) and (3-13): %.4f V/V\n" [dict get $a gain gain]]
    } else {
        append out [format "  (3-19) V_G3 = V_PTAT = %.2f  = (1 - n6/N) VDD %.2f + PTAT (n6/N) V_T (n1 ln(Is6/Is1) + n3 ln(Is6/Is3)) %.2f + thresholds %.2f\n" \
            [expr {[dict get $op vg3]*1e3}] [expr {[dict get $op t_vdd]*1e3}] [expr {[dict get $op t_ptat]*1e3}] [expr {[dict get $op t_vth]*1e3}]]
        append out [format "  (3-23) VREF = %.2f  = n8/M V_G3 %.2f + PTAT (n7n8/M) V_T ln(Is7/Is8) %.2f + thresholds %.2f\n" \
            [expr {[dict get $op vref]*1e3}] [expr {[dict get $op o_half]*1e3}] [expr {[dict get $op o_ptat]*1e3}] [expr {[dict get $op o_vth]*1e3}]]
        append out [format "  (3-24) VREF = VDD term %.2f + V_PTAT term n V_T ln{\[P6^2/(P1P3)\]^(1/6) \[P7/P8\]^(1/2)} %.2f + thresholds %.2f\n" \
            [expr {[dict get $op v_vdd]*1e3}] [expr {[dict get $op v_ptat]*1e3}] [expr {[dict get $op v_vth]*1e3}]]
        append out [format "  branch currents: bias stack and mirror %.4g nA each, output pair %.4g nA\n" [expr {[dict get $op ib]*1e9}] [expr {[dict get $op io]*1e9}]]
        append out [format "  slope of V_PTAT (3-19): %.4f mV/K = PTAT %.4f + thresholds %.4f\n" \
            [expr {[dict get $sl ptat_slope]*1e3}] [expr {[dict get $sl ptat_term]*1e3}] [expr {[dict get $sl vth_term]*1e3}]]
        append out [format "  (3-25) dVREF/dT = %.4f mV/K = PTAT %.4f + thresholds %.4f\n" \
            [expr {[dict get $sl vref_slope]*1e3}] [expr {[dict get $sl vref_ptat]*1e3}] [expr {[dict get $sl vref_vth]*1e3}]]
        set g [dict get $a gain]
        append out [format "  supply gain, first order of (3-24): %.4f V/V (1/3 with one n); (3-32) with each device's gm and ro: %.4f (its last form %.4f)\n" \
            [dict get $g third] [dict get $g gain] [dict get $g approx]]
        if {[dict exists $a pole]} {
            append out [format "  pole of C2 = %.3g pF on VREF: %.4g Hz\n" [expr {[dict get $a c2]*1e12}] [dict get $a pole]]
        }
    }
    return $out
}

proc clasp::size::implications_text {imp} {
    set out ""
    if {[dict exists $imp row1]} {
        append out [format "  row 1 supply current at 1.8 V, 125 C: %.4g nA (specification: %s)\n" [expr {[dict get $imp row1]*1e9}] [clasp::spec::limit_text 1]]
    } else {
        append out "  row 1 supply current at 1.8 V, 125 C: not given by the weak-inversion law: [dict get $imp row1_note]\n"
    }
    if {[dict exists $imp ratio]} {
        append out [format "        ratio of the supply current at 1.8 V, 125 C to that at 1.0 V, -40 C: %.3g\n" [dict get $imp ratio]]
    }
    append out [format "  row 3 line sensitivity from the supply gain: %.4g %%/V (specification: %s)\n" [dict get $imp row3] [clasp::spec::limit_text 3]]
    append out [format "  row 4 PSRR at 1 MHz with 4 pF, one pole at %.4g Hz: %.4g dB (specification: %s)\n" [dict get $imp pole] [dict get $imp row4] [clasp::spec::limit_text 4]]
    if {[dict exists $imp row5]} {
        append out [format "  row 5 start-up at 1.0 V, -40 C: the least branch current %.4g nA charges 4 pF to VREF in %.4g us (specification: %s)\n" \
            [expr {[dict get $imp least_branch]*1e9}] [expr {[dict get $imp row5]*1e6}] [clasp::spec::limit_text 5]]
    } else {
        append out "  row 5 start-up at 1.0 V, -40 C: not given by the weak-inversion law: [dict get $imp row5_note]\n"
    }
    return $out
}

proc clasp::size::report_md {text} {
    return "# size report\n\n```\n$text```\n"
}
