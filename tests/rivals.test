# Tests of the rivals drawn in xschem (xschem/anvr.sch, npvr.sch,
# npcvr.sch), of their thesis forms kept as first design attempts
# (xschem/attempts/<rival>_thesis.sch), and of the tempco benches:
#  - each cell netlists in batch with no missing symbol, with the ports
#    VDD VREF VSS in that order;
#  - each cell keeps its class of the study brief: anvr stacked nfets and a
#    poly resistor; npvr nfets and pfets only, with a double mirror;
#  - anvr's thesis form connects as in the thesis "The Design and
#    Implementation of an Ultra Low Power and Small Area CMOS Voltage
#    Reference Based on MOSFET Operated in Weak Inversion Region", section
#    3.2.2 (M3 and M1 form V_PTAT = VDD - V_GS3 at n1; M4, R1 and M2 form
#    VREF);
#  - npcvr's thesis form holds npvr's thesis form's transistors on the same
#    nodes, with C1 from VDD to n3; npcvr (design attempt 6) is an
#    npvr-class core with C1 (PG to VSS, 12 pF within 1 %) and C2 (VREF to
#    VSS, 4 pF within 1 %), both measured by ngspice .ac on the cell's own
#    capacitor lines;
#  - `bench anvr tempco` and `bench npcvr tempco` run at all five corners
#    (one run each); every figure agrees with ngspice's own .meas of the same
#    run within 0.1 %, and the worst corner of rows 1 and 2 is the corner an
#    independent pick from the .meas figures gives;
#  - VREF at 27 degC lies between 0.1 and 0.9 V (under the least supply
#    of 1.0 V) at every corner and the supply current is positive (the cell
#    has an operating point).
#
#   tclsh tests/rivals.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build rivals]
source [file join $root tcl common.tcl]

namespace import testlib::rel

# ---- netlists -------------------------------------------------------------------
# devices: the device lines of a netlist (continuation lines joined), as a
# dict name -> {nodes... model params...} (the words of the line after the
# name).
proc devices {path} {
    set text [string map [list "\n+" " "] [testlib::slurp $path]]
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([XxMmRrCc]\S*)\s+(.*)$} $line -> name rest]} {
            dict set out [string toupper $name] [regexp -all -inline {\S+} $rest]
        }
    }
    return $out
}
# pins: the first n words of a device line (its nodes) and its model
proc pins {devs name n} {
    set w [dict get $devs $name]
    return [list {*}[lrange $w 0 [expr {$n - 1}]] [lindex $w $n]]
}
proc param {devs name key} {
    foreach w [dict get $devs $name] {
        if {[regexp -nocase "^$key=(\\S+)$" $w -> v]} { return $v }
    }
    error "$name has no $key"
}

set net [dict create]
foreach rv {anvr npvr npcvr} {
    dict set net $rv [clasp::xschem_netlist [file join $root xschem $rv.sch] \
        [file join $build netlist] $rv.spice sim]
    # the thesis's form of each rival, kept as its first design attempt
    dict set net ${rv}_thesis [clasp::xschem_netlist [file join $root xschem attempts ${rv}_thesis.sch] \
        [file join $build netlist] ${rv}_thesis.spice sim]
}

# models: the models of a netlist's devices, sorted, each once
proc models {devs} {
    set out {}
    dict for {n w} $devs {
        set i [lsearch -glob $w sky130_fd_pr__*]
        if {$i < 0} { lappend out "$n: no kit model" } else { lappend out [lindex $w $i] }
    }
    return [lsort -unique $out]
}
# stacked_nfets: nfets whose source is the drain of another nfet
proc stacked_nfets {devs} {
    set out {}
    dict for {n w} $devs {
        if {[lindex $w 4] ne "sky130_fd_pr__nfet_01v8"} continue
        dict for {n2 w2} $devs {
            if {$n2 ne $n && [lindex $w2 4] eq "sky130_fd_pr__nfet_01v8" && [lindex $w 2] eq [lindex $w2 0]} {
                lappend out "$n over $n2"
            }
        }
    }
    return $out
}
# shared_gates: for transistors of one model, the gate nets that two or more share
proc shared_gates {devs model} {
    set count [dict create]
    dict for {n w} $devs {
        if {[lindex $w 4] eq $model} { dict incr count [lindex $w 1] }
    }
    set out {}
    dict for {g k} $count { if {$k >= 2} { lappend out $g } }
    return $out
}

foreach rv {anvr npcvr} {
    test rivals-$rv-netlist "$rv: the cell netlists with no missing symbol, ports VDD VREF VSS" -body {
        set t [testlib::slurp [dict get $net $rv]]
        list [string match *IS\ MISSING* $t] [regexp -line -nocase "^\\.subckt $rv VDD VREF VSS\\s*$" $t]
    } -result {0 1}
}

test rivals-anvr-class {anvr: its class (the study brief): stacked subthreshold nfets and a poly resistor, only the study's device types} -body {
    set d [devices [dict get $net anvr]]
    set m [models $d]
    list [expr {[llength [stacked_nfets $d]] > 0}] [expr {"sky130_fd_pr__res_xhigh_po_0p35" in $m}] \
        [lsearch -all -inline -not -regexp $m {^sky130_fd_pr__(nfet_01v8|pfet_01v8|res_xhigh_po_0p35|cap_mim_m3_1)$}]
} -result {1 1 {}}
test rivals-npvr-class {npvr: its class: resistorless (nfets and pfets only), a double mirror (two or more pfets sharing a gate, two or more nfets sharing a gate)} -body {
    set d [devices [dict get $net npvr]]
    list [models $d] [expr {[llength [shared_gates $d sky130_fd_pr__pfet_01v8]] > 0}] \
        [expr {[llength [shared_gates $d sky130_fd_pr__nfet_01v8]] > 0}]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} 1 1}
test rivals-anvr-topology {anvr's thesis form (attempt 1): M3 and M1 stacked from VDD to VSS through n1, M4 and R1 from VDD to VREF, M2 from VREF to VSS driven by n1} -body {
    set d [devices [dict get $net anvr_thesis]]
    set r1 [pins $d XR1 3]
    list [lsort [dict keys $d]] [pins $d XM3 4] [pins $d XM1 4] [pins $d XM4 4] [pins $d XM2 4] \
        [lsort [lrange $r1 0 1]] [lrange $r1 2 3]
} -result {{XM1 XM2 XM3 XM4 XR1} {VDD VDD n1 VSS sky130_fd_pr__nfet_01v8} {n1 n1 VSS VSS sky130_fd_pr__nfet_01v8} {VDD VDD n4 VSS sky130_fd_pr__nfet_01v8} {VREF n1 VSS VSS sky130_fd_pr__nfet_01v8} {VREF n4} {VSS sky130_fd_pr__res_xhigh_po_0p35}}

test rivals-npcvr-has-npvr {npcvr's thesis form (attempt 1): npvr's thesis form's eight transistors, each on the same nodes with the same model (npcvr's sizes are its own, from size)} -body {
    set p [devices [dict get $net npvr_thesis]]
    set c [devices [dict get $net npcvr_thesis]]
    set bad {}
    dict for {name words} $p {
        if {![dict exists $c $name] || [pins $c $name 4] ne [pins $p $name 4]} { lappend bad $name }
    }
    list [dict size $p] $bad [lsort [dict keys [dict filter $c key XC*]]]
} -result {8 {} {XC1 XC2}}

test rivals-npcvr-class {npcvr: its class: an npvr-class core (nfets and pfets only, a double mirror) plus MIM capacitors, C1 and C2} -body {
    set c [devices [dict get $net npcvr]]
    set core [dict filter $c script {n w} { expr {![string match XC* $n]} }]
    list [models $core] [expr {[llength [shared_gates $c sky130_fd_pr__pfet_01v8]] > 0}] \
        [expr {[llength [shared_gates $c sky130_fd_pr__nfet_01v8]] > 0}] [lsort [dict keys [dict filter $c key XC*]]]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} 1 1 {XC1 XC2}}
test rivals-npcvr-caps-nets {npcvr: C1 from the pfet gate line PG (top plate) to VSS, C2 from VREF (top plate) to VSS} -body {
    set c [devices [dict get $net npcvr]]
    list [pins $c XC1 2] [pins $c XC2 2]
} -result {{PG VSS sky130_fd_pr__cap_mim_m3_1} {VREF VSS sky130_fd_pr__cap_mim_m3_1}}
test rivals-npcvr-thesis-caps-nets {npcvr's thesis form (attempt 1): C1 from VDD (top plate) to n3, C2 from VREF (top plate) to VSS} -body {
    set c [devices [dict get $net npcvr_thesis]]
    list [pins $c XC1 2] [pins $c XC2 2]
} -result {{VDD n3 sky130_fd_pr__cap_mim_m3_1} {VREF VSS sky130_fd_pr__cap_mim_m3_1}}

# The capacitance of C1 and C2 as ngspice gives it: the cell's own two
# capacitor lines, each driven by an AC source of 1 V at 1 MHz, at tt; C is
# |I| / (2 pi f).
set capdir [file join $build caps]
file mkdir $capdir
set deck "* npcvr capacitors, ngspice .ac\n[clasp::model_lines tt]"
set c [devices [dict get $net npcvr]]
foreach name {XC1 XC2} node {a b} {
    append deck "$name $node 0 [lrange [dict get $c $name] 2 end]\nV$node $node 0 dc 0 ac 1\n"
}
append deck ".control\nac lin 1 1e6 1e6\n"
foreach node {a b} {
    append deck "let c_$node = mag(i(v$node)) / (2 * pi * 1e6)\necho CLASP-CAP $node \$&c_$node\n"
}
append deck ".endc\n.end\n"
testlib::write [file join $capdir caps.spice] $deck
clasp::spiceinit $capdir
set caplog [file join $capdir caps.log]
set here [pwd]
cd $capdir
catch {exec [clasp::need_tool ngspice] -b caps.spice >& $caplog}
cd $here
proc cap {node} {
    if {![regexp -line "^CLASP-CAP $node (\\S+)\\s*$" [testlib::slurp $::caplog] -> v]} {
        error "ngspice printed no capacitance for $node (see $::caplog)"
    }
    return $v
}
test rivals-npcvr-c1 {npcvr: C1 is 12 pF within 1 % in ngspice (12 units of 22.21 x 22.21 um, design attempts 5 and 6)} -body {
    expr {[rel [cap a] 12e-12] <= 0.01 ? "ok" : "C1 = [cap a] F"}
} -result ok
test rivals-npcvr-c2 {npcvr: C2 is 4 pF within 1 % in ngspice} -body {
    expr {[rel [cap b] 4e-12] <= 0.01 ? "ok" : "C2 = [cap b] F"}
} -result ok
test rivals-npcvr-c2-formula {npcvr: C2 from the netlist's W, L and m by 2 fF/um2 (W+0.15)(L+0.15) agrees with ngspice within 0.1 %} -body {
    set W [param $c XC2 W]; set L [param $c XC2 L]; set m [param $c XC2 m]
    set f [expr {2e-15 * ($W + 0.15) * ($L + 0.15) * $m}]
    expr {[rel $f [cap b]] <= 1e-3 ? "ok" : "$f vs [cap b]"}
} -result ok

# ---- the tempco benches, one five-corner run per rival ------------------------------------
proc meas_worst {csv key} {
    set pairs {}
    foreach r $csv { lappend pairs [list [dict get $r corner] [dict get $r $key]] }
    return [lindex [lsort -real -decreasing -index 1 $pairs] 0 0]
}
foreach rv {anvr npcvr} {
    set run($rv) [testlib::clasp bench $rv tempco -corners {tt ff ss sf fs}]
    set fig [file join $build $rv bench tempco schematic figures.csv]
    set csv($rv) [expr {[file exists $fig] ? [testlib::read_csv $fig] : {}}]

    test rivals-$rv-bench-runs "bench $rv tempco completes" -body {
        lindex $run($rv) 0
    } -result 0
    test rivals-$rv-bench-corners "bench $rv tempco: figures at the five corners, 34 points each" -body {
        set got {}
        foreach r $csv($rv) { lappend got [dict get $r corner] [dict get $r points] }
        set got
    } -result {tt 34 ff 34 ss 34 sf 34 fs 34}
    foreach {fig meas} {tc_ppm meas_tc_ppm vref_27_v meas_vref_27_v isup_max_a meas_isup_max_a} {
        test rivals-$rv-bench-$fig "bench $rv tempco: $fig agrees with ngspice .meas within 0.1 % at every corner" -body {
            set bad {}
            foreach r $csv($rv) {
                if {[rel [dict get $r $fig] [dict get $r $meas]] > 1e-3} {
                    lappend bad "[dict get $r corner]: [dict get $r $fig] vs [dict get $r $meas]"
                }
            }
            list [llength $csv($rv)] $bad
        } -result {5 {}}
    }
    test rivals-$rv-bench-worst-row1 "bench $rv: worst corner of row 1 is the greatest .meas current" -body {
        regexp {row 1 \([^)]*\): worst corner (\S+),} [lindex $run($rv) 1] -> wc
        expr {$wc eq [meas_worst $csv($rv) meas_isup_max_a] ? "same" : "$wc vs [meas_worst $csv($rv) meas_isup_max_a]"}
    } -result same
    test rivals-$rv-bench-worst-row2 "bench $rv: worst corner of row 2 is the greatest .meas coefficient" -body {
        regexp {row 2 \([^)]*\): worst corner (\S+),} [lindex $run($rv) 1] -> wc
        expr {$wc eq [meas_worst $csv($rv) meas_tc_ppm] ? "same" : "$wc vs [meas_worst $csv($rv) meas_tc_ppm]"}
    } -result same
    test rivals-$rv-operating-point "bench $rv: VREF at 27 degC between 0.1 and 0.9 V and a positive supply current at every corner" -body {
        set bad {}
        foreach r $csv($rv) {
            set v [dict get $r vref_27_v]
            if {$v < 0.1 || $v > 0.9 || [dict get $r isup_max_a] <= 0} { lappend bad "[dict get $r corner]: $v V" }
        }
        list [llength $csv($rv)] $bad
    } -result {5 {}}
}

cleanupTests
