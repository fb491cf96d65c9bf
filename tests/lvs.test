# Tests of extraction and LVS: tcl/lvs.tcl and layout/extract.tcl.
#
#   tclsh tests/lvs.test        (from the repository root)
#
# Runs xschem, Magic, netgen and ngspice on the npvr layout that
# clasp::layout::build draws, in its own build folder (CLASP_BUILD set by
# testlib::fresh_build; removed at the end when every test passed).
#   parse-*    the verdict on netgen report and JSON texts (tests/cases/lvs-*)
#   sizes-*    the device-size check on damaged copies of the extracted netlist
#   extract-*  Magic extraction of the real layout and of damaged copies of it
#   op-*       ngspice operating point of the extracted netlist
#   lvs-*      netgen LVS of the real layout and of damaged copies of its
#              extracted netlist: one W or L just past and just inside the kit
#              setup's tolerance (both sides), two ports swapped, a missing,
#              empty or cut netlist, a wrong kit name.
#   other-sizes-*  the same on a layout drawn from other sizes (a device of
#              two fingers), so that nothing depends on the sizes of the day
# The damaged netlists are made here at run time from the extracted netlist,
# so the sizes are the schematic's of the day.
#
# Case files in tests/cases (written by this project from netgen runs of the
# parent-cell compare of clasp::lvs::compare on the npvr layout, all devices
# W=1 L=4 at the time):
#   lvs-clean.txt/.json          the layout against its schematic: match
#   lvs-w-property.txt/.json     every device's W in the layout netlist set
#                                from 1 to 1.0102: property errors
#   lvs-ports-swapped.txt/.json  VDD and VREF swapped in the layout .subckt
#                                line: top level pin matching fails
#   lvs-property-after-match.txt lvs-clean.txt with the line "Property errors
#                                were found." appended
#   lvs-blackbox-own-cell.txt    lvs-clean.txt with one added line saying
#                                that cell npvr is treated as a black box
#   lvs-garbage.json             text that is not JSON

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
# a fresh build folder of this run (CLASP_BUILD), so that two runs at once
# do not share files
set build [testlib::fresh_build lvs]
set cases [file join $root tests cases]

source [file join $root tcl common.tcl]
source [file join $root tcl layout.tcl]
source [file join $root tcl lvs.tcl]

# ---- helpers ------------------------------------------------------------

proc slurp {path} { return [clasp::read_file $path] }
proc lvs_case {name} { return [slurp [file join $::cases $name]] }

# gate: runs script; returns "pass" or "gate: <message>" for a gate_fail;
# any other error propagates (and fails the test).
namespace import testlib::gate

# The layout, its extraction and the schematic netlist, built once; a test
# that needs them fails (never skips) when building them failed.
proc fixture {} {
    global build fx fx_error
    if {[info exists fx]} { return $fx }
    if {[info exists fx_error]} { error "fixture failed earlier: $fx_error" }
    if {[catch {
        set lay [clasp::layout::build npvr [file join $build layout]]
        set ext [clasp::lvs::extract npvr [dict get $lay dir] [file join $build extract]]
        set fx [dict merge $lay [dict create lvs [dict get $ext lvs] pex [dict get $ext pex] \
            sch [dict get $ext sch] ndev [dict get $ext ndev] op [dict get $ext op]]]
    } msg]} {
        set fx_error $msg
        error "fixture failed: $msg"
    }
    return $fx
}

# Netgen's W/L rule in the kit's setup: fails when |a-b| > tol*(a+b)/2,
# tol = 0.01.  The ratio b/a on the limit is (1+tol/2)/(1-tol/2); the
# damaged values lie 1e-4 (relative) past it or inside it.
proc ratio_limit {} { return [expr {(1 + 0.005) / (1 - 0.005)}] }
proc ratio {side where} {
    set r [ratio_limit]
    set k [expr {$where eq "past" ? 1 + 1e-4 : 1 - 1e-4}]
    if {$side eq "up"} { return [expr {$r * $k}] }
    return [expr {1.0 / ($r * $k)}]
}

# damage_size: copy of an extracted LVS netlist text with param (w or l) of
# one schematic device multiplied by factor.  The device is the first
# instance of the cell (in netlist order) whose subcircuit holds kit devices
# only (its fingers, m of them) and whose terminals no other instance shares
# (so netgen merges it with no other device); that subcircuit is cloned with
# param scaled on every finger, so the other instances of it keep their
# size.  A device standing directly in the cell is edited in place.
# Returns {text device old new} (old and new: the first finger's values).
proc damage_size {text cell param factor} {
    set subs [clasp::lvs::subckts $text]
    set cards [dict get $subs $cell cards]
    set insts {}
    foreach card $cards {
        if {[string toupper [string index $card 0]] ne "X"} { continue }
        lappend insts [clasp::lvs::instance $card]
    }
    foreach inst $insts {
        lassign $inst name nodes ref params
        set twins 0
        foreach other $insts {
            if {[lsort [lindex $other 1]] eq [lsort $nodes]} { incr twins }
        }
        if {$twins != 1} { continue }
        set lines [split $text \n]
        if {![dict exists $subs $ref] && [string match sky130_fd_pr__* $ref]} {
            # a device card in the cell itself
            set i [lsearch -regexp $lines "^[regsub -all {\W} $name {\\&}]\\s"]
            if {$i < 0} { continue }
            set line [lindex $lines $i]
            if {![regexp -nocase "\\s${param}=(\\S+)" $line -> old]} { continue }
            set new [format %.6g [expr {$old * $factor}]]
            regsub -nocase "(\\s${param}=)\\S+" $line "\\1$new" line
            lset lines $i $line
            return [list [join $lines \n] $name $old $new]
        }
        if {![dict exists $subs $ref]} { continue }
        # the subcircuit must hold kit devices only (the fingers of one
        # schematic device, which netgen merges in parallel)
        set only_devices 1
        foreach c [dict get $subs $ref cards] {
            if {[string toupper [string index $c 0]] ne "X"} { set only_devices 0; break }
            if {![string match sky130_fd_pr__* [lindex [clasp::lvs::instance $c] 2]]} { set only_devices 0; break }
        }
        if {!$only_devices} { continue }
        # clone .subckt ref ... .ends with the damaged device
        set b [lsearch -regexp $lines "^\\.subckt\\s+[regsub -all {\W} $ref {\\&}](\\s|\$)"]
        set e [lsearch -start $b -regexp $lines {^\.ends}]
        set block [lrange $lines $b $e]
        set clone "${ref}_clasp_damaged"
        set out {}
        set old ""
        foreach l $block {
            if {[regexp {^\.subckt\s} $l]} {
                regsub {^(\.subckt\s+)\S+} $l "\\1$clone" l
            } elseif {[regexp -nocase "\\s${param}=(\\S+)" $l -> v]} {
                set n [format %.6g [expr {$v * $factor}]]
                regsub -nocase "(\\s${param}=)\\S+" $l "\\1$n" l
                if {$old eq ""} { set old $v; set new $n }
            }
            lappend out $l
        }
        if {$old eq ""} { continue }
        # retarget this one instance (a card on one line) to the clone
        set i [lsearch -regexp $lines "^[regsub -all {\W} $name {\\&}]\\s.*\\s[regsub -all {\W} $ref {\\&}](\\s|\$)"]
        if {$i < 0} { continue }
        lset lines $i [regsub "\\s[regsub -all {\W} $ref {\\&}](\\s|\$)" [lindex $lines $i] " $clone\\1"]
        set c [lsearch -regexp $lines "^\\.subckt\\s+${cell}(\\s|\$)"]
        set lines [linsert $lines $c {*}$out ""]
        return [list [join $lines \n] $name $old $new]
    }
    error "damage_size: no single device of $cell to damage"
}

# swap_ports: copy of a netlist text with ports i and j of .subckt cell swapped.
proc swap_ports {text cell i j} {
    set lines [split $text \n]
    set k [lsearch -regexp $lines "^\\.subckt\\s+${cell}(\\s|\$)"]
    set words [regexp -all -inline {\S+} [lindex $lines $k]]
    set a [lindex $words [expr {$i + 2}]]
    set b [lindex $words [expr {$j + 2}]]
    lset words [expr {$i + 2}] $b
    lset words [expr {$j + 2}] $a
    lset lines $k [join $words " "]
    return [join $lines \n]
}

# lvs_of: compare of a netlist text (written to a file) against the
# schematic netlist of the fixture.
proc lvs_of {name text} {
    set d [file join $::build lvs-cases $name]
    file mkdir $d
    set f [clasp::write_file [file join $d npvr.layout.spice] $text]
    return [clasp::lvs::compare $f [dict get [fixture] sch] npvr $d]
}

# ---- parse: verdict on report and JSON texts --------------------------------

set cells {npvr clasp_lvs_top}

test parse-clean-passes {a clean netgen report and JSON pass} -body {
    clasp::lvs::parse [lvs_case lvs-clean.txt] [lvs_case lvs-clean.json] $cells
} -result {verdict pass reasons {}}

test parse-final-line-removed-fails {the report without its final verdict line fails} -body {
    set r [regsub -line -all {^Final result:.*$} [lvs_case lvs-clean.txt] ""]
    dict get [clasp::lvs::parse $r [lvs_case lvs-clean.json] $cells] verdict
} -result fail

test parse-property-after-match-fails {"Property errors were found" after "match uniquely" fails} -body {
    set v [clasp::lvs::parse [lvs_case lvs-property-after-match.txt] [lvs_case lvs-clean.json] $cells]
    list [dict get $v verdict] [expr {"LVS report holds 'Property errors were found'" in [dict get $v reasons]}]
} -result {fail 1}

test parse-empty-report-fails {an empty report fails} -body {
    dict get [clasp::lvs::parse "" [lvs_case lvs-clean.json] $cells] verdict
} -result fail

test parse-missing-report-fails {a missing report file fails} -body {
    dict get [clasp::lvs::verdict_files [file join $build no-such-report.txt] \
        [file join $cases lvs-clean.json] $cells] verdict
} -result fail

test parse-missing-json-fails {a missing JSON file fails} -body {
    dict get [clasp::lvs::verdict_files [file join $cases lvs-clean.txt] \
        [file join $build no-such-report.json] $cells] verdict
} -result fail

test parse-files-clean-passes {the clean case read from its files passes} -body {
    clasp::lvs::verdict_files [file join $cases lvs-clean.txt] [file join $cases lvs-clean.json] $cells
} -result {verdict pass reasons {}}

test parse-truncated-report-fails {a report cut in the middle fails} -body {
    set t [lvs_case lvs-clean.txt]
    dict get [clasp::lvs::parse [string range $t 0 [expr {[string length $t] / 2}]] [lvs_case lvs-clean.json] $cells] verdict
} -result fail

test parse-garbage-json-fails {garbage JSON fails} -body {
    dict get [clasp::lvs::parse [lvs_case lvs-clean.txt] [lvs_case lvs-garbage.json] $cells] verdict
} -result fail

test parse-truncated-json-fails {JSON cut in the middle fails} -body {
    set j [lvs_case lvs-clean.json]
    dict get [clasp::lvs::parse [lvs_case lvs-clean.txt] [string range $j 0 [expr {[string length $j] / 2}]] $cells] verdict
} -result fail

test parse-empty-json-fails {empty JSON, or JSON with no entry, fails} -body {
    list [dict get [clasp::lvs::parse [lvs_case lvs-clean.txt] "" $cells] verdict] \
        [dict get [clasp::lvs::parse [lvs_case lvs-clean.txt] "\[\]" $cells] verdict]
} -result {fail fail}

test parse-json-properties-fail {property errors in the cell's JSON entry fail even with a clean report} -body {
    set v [clasp::lvs::parse [lvs_case lvs-clean.txt] [lvs_case lvs-w-property.json] $cells]
    list [dict get $v verdict] [lsearch -glob -inline [dict get $v reasons] {*property errors*}]
} -result {fail {LVS JSON, cell npvr/npvr: property errors}}

test parse-w-property-case-fails {a netgen run with W past the tolerance (report and JSON) fails} -body {
    set v [clasp::lvs::parse [lvs_case lvs-w-property.txt] [lvs_case lvs-w-property.json] $cells]
    list [dict get $v verdict] \
        [expr {"LVS report holds 'with property errors'" in [dict get $v reasons]}] \
        [expr {"LVS report holds 'had property errors'" in [dict get $v reasons]}]
} -result {fail 1 1}

test parse-ports-swapped-case-fails {a netgen run with two ports swapped fails, on the report and on the JSON alone} -body {
    set v [clasp::lvs::parse [lvs_case lvs-ports-swapped.txt] [lvs_case lvs-ports-swapped.json] $cells]
    set j [clasp::lvs::parse [lvs_case lvs-clean.txt] [lvs_case lvs-ports-swapped.json] $cells]
    list [dict get $v verdict] [dict get $j verdict] \
        [expr {"LVS report: Final result: Top level cell failed pin matching." in [dict get $v reasons]}] \
        [expr {"LVS JSON, cell clasp_lvs_top/clasp_lvs_top: pins differ" in [dict get $j reasons]}]
} -result {fail fail 1 1}

test parse-blackbox-own-cell-fails {a cell of the project treated as a black box fails} -body {
    set v [clasp::lvs::parse [lvs_case lvs-blackbox-own-cell.txt] [lvs_case lvs-clean.json] $cells]
    list [dict get $v verdict] [dict get $v reasons]
} -result {fail {{LVS treated cell npvr as a black box}}}

test parse-kit-device-blackbox-passes {the kit's device placeholders may be black boxes (the clean case holds them)} -body {
    string match "*cell sky130_fd_pr__nfet_01v8 is a placeholder*" [lvs_case lvs-clean.txt]
} -result 1

test parse-cell-not-compared-fails {JSON in which the cell was not compared fails} -body {
    dict get [clasp::lvs::parse [lvs_case lvs-clean.txt] [lvs_case lvs-clean.json] {npvr2 clasp_lvs_top}] verdict
} -result fail

test parse-top-not-last-fails {JSON whose last entry is not the parent cell fails} -body {
    dict get [clasp::lvs::parse [lvs_case lvs-clean.txt] [lvs_case lvs-clean.json] {clasp_lvs_top npvr}] verdict
} -result fail

test parse-netlists-do-not-match-fails {"Netlists do not match" fails} -body {
    set r [string map {"Netlists match uniquely." "Netlists do not match."} [lvs_case lvs-clean.txt]]
    dict get [clasp::lvs::parse $r [lvs_case lvs-clean.json] $cells] verdict
} -result fail

test parse-badnets-fail {a non-empty badnets list in the JSON fails} -body {
    set j [lvs_case lvs-clean.json]
    set i [string first {"badnets": [} $j]
    set j [string replace $j $i [expr {$i + [string length {"badnets": [}] - 1}] {"badnets": [ ["x"],}]
    set j [string map {{["x"],} {["x"]}} $j]
    dict get [clasp::lvs::parse [lvs_case lvs-clean.txt] $j $cells] verdict
} -result fail

# ---- sizes: the device-size check of extract ------------------------------------

test sizes-clean-pass {the pex netlist's devices match the schematic's} -body {
    set f [fixture]
    clasp::lvs::check_sizes [slurp [dict get $f pex]] [slurp [dict get $f sch]] npvr
} -match glob -result {[1-9]*}

foreach {param side where expect} {
    w up past gate   w up inside pass   w down past gate   w down inside pass
    l up past gate   l up inside pass   l down past gate   l down inside pass
} {
    test sizes-$param-$side-$where "device $param $side, just $where the 1 % tolerance" -body {
        set f [fixture]
        lassign [damage_size [slurp [dict get $f lvs]] npvr $param [ratio $side $where]] t
        string range [gate {clasp::lvs::check_sizes $t [slurp [dict get $f sch]] npvr}] 0 3
    } -result [string range $expect 0 3]
}

# scale_all: copy of a netlist text with every value of param (w or l)
# multiplied by factor.
proc scale_all {text param factor} {
    set out ""
    set pos 0
    foreach {m v} [regexp -all -inline -indices -nocase "\\s${param}=(\[0-9.eE+-\]+)" $text] {
        lassign $v a b
        append out [string range $text $pos [expr {$a - 1}]]
        append out [format %.6g [expr {[string range $text $a $b] * $factor}]]
        set pos [expr {$b + 1}]
    }
    append out [string range $text $pos end]
    return $out
}

test sizes-factor-2-fails {W doubled on every device fails, and so does L} -body {
    set f [fixture]
    set sch [slurp [dict get $f sch]]
    list [gate {clasp::lvs::check_sizes [scale_all [slurp [dict get $f pex]] w 2] $sch npvr}] \
        [gate {clasp::lvs::check_sizes [scale_all [slurp [dict get $f pex]] l 0.5] $sch npvr}]
} -match glob -result {{gate: device size differs*} {gate: device size differs*}}

test sizes-metres-fail {W and L written in metres (a factor of 1e-6) fail} -body {
    set f [fixture]
    set t [scale_all [scale_all [slurp [dict get $f pex]] w 1e-6] l 1e-6]
    gate {clasp::lvs::check_sizes $t [slurp [dict get $f sch]] npvr}
} -match glob -result {gate: device size differs*}

test sizes-device-missing-fails {a device deleted from the netlist fails} -body {
    set f [fixture]
    set lines [split [slurp [dict get $f pex]] \n]
    set i [lsearch -regexp $lines {^X\S*\s.*sky130_fd_pr__}]
    gate {clasp::lvs::check_sizes [join [lreplace $lines $i $i] \n] [slurp [dict get $f sch]] npvr}
} -match glob -result {gate: layout netlist of npvr has * devices, the schematic *}

test sizes-model-swapped-fails {an nfet written as a pfet fails} -body {
    set f [fixture]
    set t [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} [slurp [dict get $f pex]]]
    gate {clasp::lvs::check_sizes $t [slurp [dict get $f sch]] npvr}
} -match glob -result {gate: device models differ*}

test sizes-unparsed-card-fails {an unparsed card in the cell fails} -body {
    set f [fixture]
    set t [regsub {(\.subckt npvr[^\n]*\n)} [slurp [dict get $f pex]] "\\1Q1 a b c npn\n"]
    gate {clasp::lvs::check_sizes $t [slurp [dict get $f sch]] npvr}
} -match glob -result {gate: unparsed card*}

# ---- extract ------------------------------------------------------------

test extract-real-layout {extraction of the npvr layout: both netlists, ports in the schematic's order, all devices} -body {
    set f [fixture]
    set want [clasp::lvs::ports [dict get $f sch] npvr]
    list [file exists [dict get $f lvs]] [file exists [dict get $f pex]] \
        [clasp::lvs::ports [dict get $f lvs] npvr] [clasp::lvs::ports [dict get $f pex] npvr] $want \
        [expr {[dict get $f ndev] == [llength [clasp::lvs::device_table [clasp::lvs::devices [slurp [dict get $f sch]] npvr]]]}]
} -result {1 1 {VDD VREF VSS} {VDD VREF VSS} {VDD VREF VSS} 1}

test extract-runs-op {extract ran the .op of the pex netlist: VDD 1.8 V, VREF a number inside the supply, current drawn} -body {
    set op [dict get [fixture] op]
    list [dict get $op VDD] [expr {[dict get $op VREF] > 0.05 && [dict get $op VREF] < 1.75}] [expr {[dict get $op I(VDD)] < 0}]
} -result {1.8 1 1}

test extract-pex-has-capacitance {the pex netlist holds parasitic capacitors and the kit's model names} -body {
    set t [slurp [dict get [fixture] pex]]
    list [expr {[regexp -all -line {^C\S*\s} $t] > 0}] [regexp {\ssky130_fd_pr__nfet_01v8\s} $t] \
        [regexp {\ssky130_fd_pr__pfet_01v8\s} $t]
} -result {1 1 1}

# copy_magdir: a copy of the layout folder's .mag files in a scratch folder.
proc copy_magdir {name} {
    set d [file join $::build mag-cases $name]
    file delete -force $d
    file mkdir $d
    foreach m [glob -directory [dict get [fixture] dir] *.mag] { file copy $m $d }
    return $d
}

test extract-port-index-swapped-fails {a layout whose port indices put VREF first fails the port-order check} -body {
    set d [copy_magdir ports]
    set t [slurp [file join $d npvr.mag]]
    # the port lines follow their labels: give VDD index 2 and VREF index 1
    set t [regsub {(VDD\nport )1 } $t {\12 }]
    set t [regsub {(VREF\nport )2 } $t {\11 }]
    clasp::write_file [file join $d npvr.mag] $t
    gate {clasp::lvs::extract npvr $d [file join $::build ext-ports] [dict get [fixture] sch]}
} -match glob -result {gate: port order of .subckt npvr in npvr.lvs.spice is {VREF VDD VSS}, the schematic's is {VDD VREF VSS}}

test extract-missing-layout-fails {a missing layout fails} -body {
    set d [file join $build mag-cases empty]
    file mkdir $d
    gate {clasp::lvs::extract npvr $d [file join $::build ext-empty] [dict get [fixture] sch]}
} -match glob -result {gate: layout missing*}

test extract-missing-device-cell-fails {a layout whose device cells are missing fails (no devices or too few)} -body {
    set d [copy_magdir nodev]
    foreach m [glob -directory $d sky130_fd_pr__*.mag] { file delete $m }
    gate {clasp::lvs::extract npvr $d [file join $::build ext-nodev] [dict get [fixture] sch]}
} -match glob -result {gate: *}

test extract-garbled-layout-fails {a layout file cut in the middle fails} -body {
    set d [copy_magdir cut]
    set t [slurp [file join $d npvr.mag]]
    clasp::write_file [file join $d npvr.mag] [string range $t 0 [expr {[string length $t] / 3}]]
    gate {clasp::lvs::extract npvr $d [file join $::build ext-cut] [dict get [fixture] sch]}
} -match glob -result {gate: *}

test extract-failed-run-keeps-earlier {a failed extraction leaves the earlier run's netlists in place} -body {
    set out [file join $build ext-keep]
    clasp::lvs::extract npvr [dict get [fixture] dir] $out [dict get [fixture] sch]
    set before [slurp [file join $out npvr.lvs.spice]]
    set d [copy_magdir keep]
    foreach m [glob -directory $d sky130_fd_pr__*.mag] { file delete $m }
    set g [gate {clasp::lvs::extract npvr $d $out [dict get [fixture] sch]}]
    list [string match gate:* $g] [expr {[slurp [file join $out npvr.lvs.spice]] eq $before}]
} -result {1 1}

test extract-script-without-parameters-fails {the Magic script run without its parameter file does not finish} -body {
    set d [file join $build ext-noparams]
    file mkdir $d
    set g [gate {clasp::magic_run [clasp::lvs::extract_script] [file join $d magic.log] $d {} 120}]
    list [string match "gate: Magic script extract.tcl did not finish*" $g] \
        [string match "*CLASP-EXTRACT-ERROR: parameter file missing*" [slurp [file join $d magic.log]]]
} -result {1 1}

# ---- op: the extracted netlist loads with the kit's models --------------------

test op-pex-matches-schematic {ngspice .op of the pex netlist: VREF a number inside the supply, within 5 mV of the schematic's} -body {
    set f [fixture]
    set lay [clasp::lvs::pex_op [dict get $f pex] npvr [file join $build op-pex]]
    set sch [clasp::lvs::pex_op [dict get $f sch] npvr [file join $build op-sch]]
    set v [dict get $lay VREF]
    list [expr {$v > 0.05 && $v < 1.75}] [expr {abs($v - [dict get $sch VREF]) < 5e-3}] \
        [expr {[dict get $lay I(VDD)] < 0}]
} -result {1 1 1}

test op-unknown-model-fails {a netlist whose device model is not in the kit fails the .op} -body {
    set f [fixture]
    set d [file join $build op-badmodel]
    file mkdir $d
    set p [clasp::write_file [file join $d bad.spice] \
        [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_nomodel} [slurp [dict get $f pex]]]]
    gate {clasp::lvs::pex_op $p npvr $d}
} -match glob -result {gate: *}

# ---- lvs: netgen on the real layout and damaged copies ---------------------

test lvs-real-layout-passes {LVS of the npvr layout against its schematic passes} -body {
    set f [fixture]
    set r [clasp::lvs::compare [dict get $f lvs] [dict get $f sch] npvr [file join $build lvs-real]]
    list [dict get $r verdict] [dict get $r reasons] [file exists [dict get $r report]] [file exists [dict get $r json]]
} -result {pass {} 1 1}

foreach {param side where expect} {
    w up past fail   w up inside pass   w down past fail   w down inside pass
    l up past fail   l up inside pass   l down past fail   l down inside pass
} {
    test lvs-$param-$side-$where "one device's $param $side, just $where netgen's 1 % tolerance" -body {
        set f [fixture]
        lassign [damage_size [slurp [dict get $f lvs]] npvr $param [ratio $side $where]] t dev old new
        set r [lvs_of $param-$side-$where $t]
        set props [expr {[lsearch -glob [dict get $r reasons] {*property errors*}] >= 0}]
        list [dict get $r verdict] $props
    } -result [list $expect [expr {$expect eq "fail"}]]
}

test lvs-trailing-end-passes {a layout netlist ending in a .end card still passes} -body {
    dict get [lvs_of trailing-end "[slurp [dict get [fixture] lvs]]\n.end\n"] verdict
} -result pass

test lvs-ports-swapped-fails {two ports swapped in the .subckt line of the layout netlist fail} -body {
    set f [fixture]
    set r [lvs_of swap12 [swap_ports [slurp [dict get $f lvs]] npvr 0 1]]
    list [dict get $r verdict] [expr {[lsearch -glob [dict get $r reasons] {*failed pin matching*}] >= 0}]
} -result {fail 1}

test lvs-ports-swapped-13-fails {VDD and VSS swapped in the .subckt line of the layout netlist fail} -body {
    set f [fixture]
    dict get [lvs_of swap13 [swap_ports [slurp [dict get $f lvs]] npvr 0 2]] verdict
} -result fail

test lvs-missing-netlist-fails {a missing extracted netlist fails} -body {
    set f [fixture]
    set r [clasp::lvs::compare [file join $build no-such.spice] [dict get $f sch] npvr [file join $build lvs-missing]]
    list [dict get $r verdict] [dict get $r reasons]
} -match glob -result {fail {{layout netlist missing or empty: *no-such.spice}}}

test lvs-missing-schematic-fails {a missing schematic netlist fails} -body {
    set f [fixture]
    dict get [clasp::lvs::compare [dict get $f lvs] [file join $build no-such.spice] npvr [file join $build lvs-missing-sch]] verdict
} -result fail

test lvs-empty-netlist-fails {an empty extracted netlist fails} -body {
    dict get [lvs_of empty ""] verdict
} -result fail

test lvs-cut-netlist-fails {an extracted netlist cut before its last .ends fails} -body {
    set t [slurp [dict get [fixture] lvs]]
    dict get [lvs_of cut [string range $t 0 [expr {[string last .ends $t] - 1}]]] verdict
} -result fail

test lvs-device-deleted-fails {an extracted netlist with one device instance deleted fails} -body {
    set lines [split [slurp [dict get [fixture] lvs]] \n]
    set c [lsearch -regexp $lines {^\.subckt npvr\s}]
    set i [lsearch -start $c -regexp $lines {^X}]
    dict get [lvs_of deleted [join [lreplace $lines $i $i] \n]] verdict
} -result fail

test lvs-wrong-cell-fails {asking for a cell the netlists do not hold fails} -body {
    set f [fixture]
    dict get [clasp::lvs::compare [dict get $f lvs] [dict get $f sch] npvr_none [file join $build lvs-wrong-cell]] verdict
} -result fail

# ---- other sizes: the same checks on a layout drawn from other sizes -------------
# npvr's thesis-form netlist with other sizes (written here at run time): M1 and
# M2 with m=2 (a device of two fingers), M5 short and wide, M8 with m=3.  The
# layout is drawn from it by layout/npvr.tcl (its inputs CLASP_NETLIST,
# CLASP_OUTDIR, CLASP_CELL, as clasp::layout::build passes them).

proc resize {text dev l w m} {
    set n [regsub -line "^(X?M$dev\\s.*\\s)L=\\S+ W=\\S+ nf=1 m=\\S+\\s*\$" $text "\\1L=$l W=$w nf=1 m=$m" text]
    if {$n != 1} { error "resize: no line of M$dev with L, W, nf=1, m to edit" }
    return $text
}

proc other_fixture {} {
    global build ofx
    if {[info exists ofx]} { return $ofx }
    set d [file join $build other-sizes]
    file mkdir $d
    # npvr's thesis form (its first design attempt, devices M1 .. M8): its
    # LVS netlist, the cell renamed npvr, whatever npvr's schematic is today
    set base [clasp::xschem_netlist [file join $::root xschem attempts npvr_thesis.sch] $d npvr_thesis.spice lvs]
    set t [regsub -all -line {^(\.subckt|\.ends)\s+npvr_thesis\M} [slurp $base] {\1 npvr}]
    foreach {dev l w m} {1 8 2.5 2  2 8 2.5 2  5 0.5 7.3 1  8 4 1 3} { set t [resize $t $dev $l $w $m] }
    set sch [clasp::write_file [file join $d npvr.sch.spice] $t]
    set lay [file join $d layout]
    file mkdir $lay
    clasp::magic_run [file join $::root layout npvr.tcl] [file join $lay magic.log] $lay \
        [list CLASP_NETLIST $sch CLASP_OUTDIR $lay CLASP_CELL npvr] 600
    set ext [clasp::lvs::extract npvr $lay [file join $d ext] $sch]
    set ofx [dict create sch $sch lvs [dict get $ext lvs] ndev [dict get $ext ndev]]
    return $ofx
}

test other-sizes-lvs-passes {a layout drawn from other sizes (m=2, m=3) extracts and passes LVS against those sizes} -body {
    set o [other_fixture]
    set r [clasp::lvs::compare [dict get $o lvs] [dict get $o sch] npvr [file join $build other-sizes lvs]]
    list [dict get $o ndev] [dict get $r verdict]
} -result {12 pass}

foreach {param side where expect} {
    w up past fail   w up inside pass   w down past fail   w down inside pass
    l up past fail   l up inside pass   l down past fail   l down inside pass
} {
    test other-sizes-$param-$side-$where "other sizes: one device of two fingers, $param $side, just $where the tolerance" -body {
        set o [other_fixture]
        lassign [damage_size [slurp [dict get $o lvs]] npvr $param [ratio $side $where]] t dev old new
        set d [file join $build other-sizes $param-$side-$where]
        file mkdir $d
        set f [clasp::write_file [file join $d npvr.layout.spice] $t]
        set r [clasp::lvs::compare $f [dict get $o sch] npvr $d]
        set s [string range [gate {clasp::lvs::check_sizes $t [slurp [dict get $o sch]] npvr}] 0 3]
        list [dict get $r verdict] $s
    } -result [list $expect [expr {$expect eq "fail" ? "gate" : "pass"}]]
}

test lvs-gate-throws-on-fail {clasp::lvs::gate: gate_fail on a failed result, pass on a passing one} -body {
    list [gate {clasp::lvs::gate {verdict fail reasons {{a reason}}}}] \
        [gate {clasp::lvs::gate {verdict pass reasons {}}}] [gate {clasp::lvs::gate {}}]
} -result {{gate: LVS failed: a reason} pass {gate: LVS failed: no verdict}}

test lvs-failed-run-keeps-passing-report {a failed compare into the same folder leaves the passing report in place} -body {
    set f [fixture]
    set out [file join $build lvs-keep]
    set r1 [clasp::lvs::compare [dict get $f lvs] [dict get $f sch] npvr $out]
    set before [slurp [dict get $r1 report]]
    set bad [clasp::write_file [file join $build keep-swapped.spice] [swap_ports [slurp [dict get $f lvs]] npvr 0 1]]
    set r2 [clasp::lvs::compare $bad [dict get $f sch] npvr $out]
    list [dict get $r1 verdict] [dict get $r2 verdict] [expr {[slurp [dict get $r1 report]] eq $before}] \
        [expr {[dict get $r2 report] ne [dict get $r1 report]}]
} -result {pass fail 1 1}

test lvs-nokit-is-usage-error {a wrong kit name (nokit) is bad input} -body {
    set f [fixture]
    set had [info exists ::env(PDK)]
    if {$had} { set saved $::env(PDK) }
    set ::env(PDK) nokit
    set code [catch {clasp::lvs::compare [dict get $f lvs] [dict get $f sch] npvr [file join $build lvs-nokit]} msg opts]
    if {$had} { set ::env(PDK) $saved } else { unset ::env(PDK) }
    list $code [dict get $opts -errorcode] [string match "*nokit*" $msg]
} -result {1 {CLASP USAGE} 1}

set lvs_failed $::tcltest::numTests(Failed)
cleanupTests
if {$lvs_failed == 0} { file delete -force $build }
