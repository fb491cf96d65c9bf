# Tests of the GDS read-back (tcl/gds.tcl, layout/gds_readback.tcl) and of
# the extraction's warnings (clasp::lvs::extract_log and magic_step in
# tcl/lvs.tcl, the marks of layout/extract.tcl).
#
#   tclsh tests/gds.test        (from the repository root)
#
# Runs xschem, Magic, netgen and ngspice in its own build folder (CLASP_BUILD
# set by testlib::fresh_build).  The layouts are drawn by
# `tclsh clasp.tcl layout npvr`, in the repository and in two patched copies:
#   clean-*   the read-back of the npvr GDS: its box against the box line of
#             the layout's Magic log, its cells, its three ports VDD VREF VSS
#             once each, the full DRC (0) and extraction + LVS of the
#             read-back folder (pass)
#   short-*   tests/faults/gds-only-short.patch (a VDD-VSS short painted
#             after the .mag files are written, before `gds write`): the
#             .mag extraction still passes LVS; the read-back extraction
#             fails on Magic's warning that the ports VSS and VDD are shorted,
#             and its netlist has two ports
#   strap-*   tests/faults/strap-second-label.patch (the strap from the pfet
#             rail to a VDD track left out, a second VDD port label on the
#             rail): duplicate_ports names VDD; extraction of the read-back
#             and of the .mag fail on Magic's warning 'Label "VDD" attached
#             to more than one unconnected node', while netgen passes the
#             netlist ext2spice wrote (the open that only the warning shows)
#   input-*   a missing, empty or cut-short GDS (cut by 100 bytes, and by the
#             4 bytes of its ENDLIB record alone), a cell name the GDS does
#             not hold: each fails with one line
#   log-*     the extraction-log parser on a real clean log and on copies of
#             real logs: a garbled warning count line, a garbled total, a
#             missing feedback line, a missing end mark: each fails with one
#             line; the clean log gives no warning

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build gds]
source [file join $root tcl common.tcl]
source [file join $root tcl layout.tcl]
source [file join $root tcl drc.tcl]
source [file join $root tcl lvs.tcl]
source [file join $root tcl gds.tcl]

namespace import testlib::gate

# one_line: 1 when a gate message is a single line
proc one_line {msg} { expr {[string first \n $msg] < 0} }

# bbox_of_log: {x1 y1 x2 y2} of the CLASP-LAYOUT-BBOX line of a layout log
proc bbox_of_log {log} {
    set t [testlib::slurp $log]
    if {![regexp -line {^CLASP-LAYOUT-BBOX (\S+) (\S+) (\S+) (\S+)\s*$} $t -> a b c d]} {
        error "no box line in $log"
    }
    return [list $a $b $c $d]
}

# Layouts drawn once; a test that needs one fails (never skips) when drawing
# it failed.
proc layout_of {name} {
    global build lay
    if {[info exists lay($name)]} { return $lay($name) }
    if {$name eq "clean"} {
        lassign [testlib::clasp layout npvr] code out err
        set dir [file join $build npvr layout]
    } else {
        testlib::patched_copy $name
        lassign [testlib::run_patched $name layout npvr] code out err fb
        set dir [file join $fb npvr layout]
    }
    if {$code != 0} { error "layout npvr ($name) exited $code: $err" }
    set lay($name) $dir
    return $dir
}

# readback_of: the read-back of a layout's GDS into build/readback-<name>,
# once per layout.
proc readback_of {name} {
    global build rb
    if {[info exists rb($name)]} { return $rb($name) }
    set dir [layout_of $name]
    set rb($name) [clasp::gds::readback npvr [file join $dir npvr.gds] [file join $build readback-$name]]
    return $rb($name)
}

# extract_of: clasp::lvs::extract of a folder of .mag files (key names the
# run); returns "pass" with the result in ::ext(key), or "gate: <message>".
proc extract_of {key magdir sch} {
    global build ext
    return [gate {
        set ext($key) [clasp::lvs::extract npvr $magdir [file join $build ext-$key] $sch]
    }]
}

# log_of: the Magic log of the LVS step of an extraction run (key as in
# extract_of), published or kept as failed.
proc log_of {key} {
    foreach sub {extract extract.failed} {
        set f [file join $::build ext-$key $sub lvs magic-lvs.log]
        if {[file exists $f]} { return [testlib::slurp $f] }
    }
    error "no extraction log of $key"
}

proc strap_log {} {
    if {![file exists [file join $::build ext-rb-strap extract.failed]]} {
        extract_of rb-strap [dict get [readback_of strap-second-label] magdir] \
            [file join [layout_of strap-second-label] npvr.sch.spice]
    }
    return [log_of rb-strap]
}

proc clean_log {} {
    if {![file exists [file join $::build ext-rb-clean extract]]} {
        extract_of rb-clean [dict get [readback_of clean] magdir] [file join [layout_of clean] npvr.sch.spice]
    }
    return [log_of rb-clean]
}

# ---- clean -------------------------------------------------------------------

test clean-box {the read-back box is the layout's: three sides within one grid step, the left side within 0.055 um (pwell)} -body {
    set r [readback_of clean]
    lassign [dict get $r bbox] x1 y1 x2 y2
    lassign [bbox_of_log [file join [layout_of clean] magic-layout.log]] lx1 ly1 lx2 ly2
    # the left side of the drawn box is the drawn pwell of the first nfet
    # cell; sky130A's GDS output does not write pwell and Magic's GDS input
    # draws it again around the diffusion and taps: 0.050 um inside the drawn
    # edge in the run of 2026-12-17 (0.000 drawn, 0.050 read back); KLayout
    # put the GDS's own edge at 0.055 (the implant layers)
    list [expr {abs($x2 - $lx2) <= 0.005}] [expr {abs($y1 - $ly1) <= 0.005}] [expr {abs($y2 - $ly2) <= 0.005}] \
        [expr {$x1 >= $lx1 - 0.005 && $x1 - $lx1 <= 0.055}]
} -result {1 1 1 1}

test clean-cells {the read-back writes the top cell and each device cell: as many .mag files as the layout saved} -body {
    set r [readback_of clean]
    set n [llength [glob -directory [layout_of clean] *.mag]]
    list [expr {$n > 1}] [expr {[dict get $r cells] == $n}] \
        [expr {[llength [glob -directory [dict get $r magdir] *.mag]] == $n}] \
        [file exists [file join [dict get $r magdir] npvr.mag]]
} -result {1 1 1 1}

test clean-ports {the read-back top cell has the ports VDD VREF VSS once each, in the .subckt order, no name twice} -body {
    set r [readback_of clean]
    list [lmap p [dict get $r ports] {lrange $p 0 1}] [dict get $r duplicate_ports]
} -result {{{VDD 1} {VREF 2} {VSS 3}} {}}

test clean-drc {full DRC of the read-back folder counts 0} -body {
    set r [readback_of clean]
    set d [clasp::drc::run npvr [dict get $r magdir] [file join $build drc-readback-clean]]
    list [dict get $d count] [clasp::drc::gate $d]
} -result {0 pass}

test clean-lvs {extraction of the read-back folder passes (no warning) and netgen LVS against the schematic passes} -body {
    set r [readback_of clean]
    set sch [file join [layout_of clean] npvr.sch.spice]
    set e [extract_of rb-clean [dict get $r magdir] $sch]
    set l [clasp::lvs::compare [dict get $::ext(rb-clean) lvs] $sch npvr [file join $build lvs-rb-clean]]
    list $e [dict get $l verdict] [dict get $l reasons]
} -result {pass pass {}}

# ---- gds-only-short ------------------------------------------------------------

test short-planted {the patched layout script painted its short after writeall (its log says so)} -body {
    set log [testlib::slurp [file join [layout_of gds-only-short] magic-layout.log]]
    regexp -line {^CLASP-TEST-BUG: metal1 short VSS-VDD painted after writeall} $log
} -result 1

test short-mag-passes {the old hole: extraction of the saved .mag files and LVS pass on the layout whose GDS is shorted} -body {
    set dir [layout_of gds-only-short]
    set sch [file join $dir npvr.sch.spice]
    set e [extract_of mag-short $dir $sch]
    set l [clasp::lvs::compare [dict get $::ext(mag-short) lvs] $sch npvr [file join $build lvs-mag-short]]
    list $e [dict get $l verdict]
} -result {pass pass}

test short-readback-fails {the read-back extraction fails on Magic's warning that VDD and VSS are shorted; its netlist has two ports, LVS fails} -body {
    set r [readback_of gds-only-short]
    set sch [file join [layout_of gds-only-short] npvr.sch.spice]
    set e [extract_of rb-short [dict get $r magdir] $sch]
    # the netlist Magic's LVS step wrote, kept in the failed run's folder
    set net [file join $build ext-rb-short extract.failed lvs npvr.lvs.spice]
    set l [clasp::lvs::compare $net $sch npvr [file join $build lvs-rb-short]]
    list [regexp {^gate: Magic extraction \(lvs\) of npvr reported warnings: 'Warning:  Ports "(VSS|VDD)" and "(VSS|VDD)" are electrically shorted\.'} $e] \
        [one_line $e] [llength [clasp::lvs::ports $net npvr]] [dict get $l verdict] \
        [expr {"layout .subckt npvr has 2 ports, the schematic's 3" in [dict get $l reasons]}]
} -result {1 1 2 fail 1}

# ---- strap-second-label --------------------------------------------------------

test strap-planted {the patched layout script left the strap out and labelled VDD twice (its log says so)} -body {
    set log [testlib::slurp [file join [layout_of strap-second-label] magic-layout.log]]
    regexp -line {^CLASP-TEST-BUG: .* no strap from the pfet rail to it; a second VDD port label on the pfet rail$} $log
} -result 1

test strap-duplicate-ports {the read-back reports VDD on two port labels} -body {
    set r [readback_of strap-second-label]
    list [dict get $r duplicate_ports] [llength [lsearch -all -index 0 -exact [dict get $r ports] VDD]]
} -result {VDD 2}

test strap-readback-fails {the read-back extraction fails with Magic's warning quoted} -body {
    set r [readback_of strap-second-label]
    set sch [file join [layout_of strap-second-label] npvr.sch.spice]
    set e [extract_of rb-strap [dict get $r magdir] $sch]
    list [regexp {^gate: Magic extraction \(lvs\) of npvr reported warnings: 'Label "VDD" attached to more than one unconnected node: \S+'; .*'npvr: 2 warnings'; 'Total of 2 warnings\.'} $e] \
        [one_line $e]
} -result {1 1}

test strap-netgen-blind {netgen passes the netlist ext2spice wrote from the read-back (both pieces written as VDD): only the warning shows the open} -body {
    set sch [file join [layout_of strap-second-label] npvr.sch.spice]
    # the LVS step's netlist of the read-back extraction (kept in the failed
    # run's folder; in the published folder should the extraction pass)
    strap_log
    set net ""
    foreach sub {extract.failed extract} {
        set f [file join $::build ext-rb-strap $sub lvs npvr.lvs.spice]
        if {$net eq "" && [file exists $f]} { set net $f }
    }
    set l [clasp::lvs::compare $net $sch npvr [file join $::build lvs-rb-strap]]
    list [clasp::lvs::ports $net npvr] [dict get $l verdict]
} -result {{VDD VREF VSS} pass}

test strap-mag-fails {extraction of the saved .mag files fails on the same warning} -body {
    set dir [layout_of strap-second-label]
    set e [extract_of mag-strap $dir [file join $dir npvr.sch.spice]]
    list [regexp {^gate: Magic extraction \(lvs\) of npvr reported warnings: 'Label "VDD" attached to more than one unconnected node: } $e] [one_line $e]
} -result {1 1}

# ---- damaged or missing input ----------------------------------------------------

proc gds_copy {name} {
    set f [file join $::build input $name.gds]
    file mkdir [file dirname $f]
    file copy -force [file join [layout_of clean] npvr.gds] $f
    return $f
}

test input-missing {a missing GDS fails with one line, before Magic runs} -body {
    set e [gate { clasp::gds::readback npvr [file join $build input nosuch.gds] [file join $build rb-missing] }]
    list [string match "gate: GDS missing: *nosuch.gds" $e] [one_line $e] [file exists [file join $build rb-missing.failed]]
} -result {1 1 0}

test input-empty {an empty GDS fails with one line} -body {
    set f [testlib::write [file join $build input empty.gds] ""]
    set e [gate { clasp::gds::readback npvr $f [file join $build rb-empty] }]
    list [string match "gate: GDS is empty: *" $e] [one_line $e]
} -result {1 1}

test input-cut-100 {a GDS cut short by 100 bytes fails with one line} -body {
    set f [gds_copy cut100]
    set size [file size $f]
    set ch [open $f r+]; chan truncate $ch [expr {$size - 100}]; close $ch
    set e [gate { clasp::gds::readback npvr $f [file join $build rb-cut100] }]
    list [string match "gate: GDS cut short: *" $e] [one_line $e] [expr {[file size $f] == $size - 100}]
} -result {1 1 1}

test input-cut-endlib {a GDS without its last 4 bytes (the ENDLIB record alone: it ends on a record boundary) fails} -body {
    set f [gds_copy cut4]
    set size [file size $f]
    set ch [open $f r+]; chan truncate $ch [expr {$size - 4}]; close $ch
    set e [gate { clasp::gds::readback npvr $f [file join $build rb-cut4] }]
    list [regexp {^gate: GDS cut short: no ENDLIB record at its end \([0-9]+ records, [0-9]+ bytes, last record type 0x07\)} $e] [one_line $e]
} -result {1 1}

test input-whole {the clean GDS passes the record walk (first HEADER, last ENDLIB)} -body {
    expr {[clasp::gds::endlib_check [file join [layout_of clean] npvr.gds]] > 10}
} -result 1

test input-no-cell {a cell name the GDS does not hold fails with one line (Magic's read is checked)} -body {
    set e [gate { clasp::gds::readback nosuch [file join [layout_of clean] npvr.gds] [file join $build rb-nosuch] }]
    list [string match "gate: GDS read-back of nosuch: CLASP-GDS-ERROR: the GDS holds no cell 'nosuch' (cells read: *npvr*" $e] [one_line $e] \
        [file exists [file join $build rb-nosuch]] [file isdirectory [file join $build rb-nosuch.failed]]
} -result {1 1 0 1}

# ---- extraction log ------------------------------------------------------------

test log-clean {the real log of the clean extraction holds no warning and names the cells extracted} -body {
    set r [clasp::lvs::extract_log [clean_log]]
    # every cell of the read-back is extracted once
    list [dict get $r warnings] [expr {"npvr" in [dict get $r cells]}] \
        [expr {[llength [lsort -unique [dict get $r cells]]] == [dict get [readback_of clean] cells]}]
} -result {{} 1 1}

test log-strap {the real log of the strap fault: the warnings, in log order} -body {
    set w [dict get [clasp::lvs::extract_log [strap_log]] warnings]
    list [llength $w] [lindex $w 0] [lindex $w 1] [string match {Label "VDD" attached to more than one unconnected node: *} [lindex $w 2]]
} -result {4 {npvr: 2 warnings} {Total of 2 warnings.} 1}

proc garbled {text old new} {
    set i [string first $old $text]
    if {$i < 0} { error "garbled: '$old' not in the log" }
    return [string replace $text $i [expr {$i + [string length $old] - 1}] $new]
}

test log-garbled-count {a garbled per-cell count line fails with one line} -body {
    set e [gate { clasp::lvs::extract_log [garbled [strap_log] "npvr: 2 warnings" "npvr: 2 warn#ngs"] }]
    list $e [one_line $e]
} -result {{gate: extraction log garbled: unparsed line in the extraction's output: 'npvr: 2 warn#ngs'} 1}

test log-garbled-total {a total whose number is not a number fails} -body {
    set e [gate { clasp::lvs::extract_log [garbled [strap_log] "Total of 2 warnings." "Total of two warnings."] }]
    list $e [one_line $e]
} -result {{gate: extraction log garbled: unparsed line in the extraction's output: 'Total of two warnings.'} 1}

test log-total-disagrees {a total that disagrees with the cells' counts fails} -body {
    gate { clasp::lvs::extract_log [garbled [strap_log] "Total of 2 warnings." "Total of 3 warnings."] }
} -result {gate: extraction log garbled: the cells' warnings add up to 2, the total says 3}

test log-feedback-missing {a feedback entry missing from the log fails} -body {
    set t [strap_log]
    regexp -line {^Feedback #2: .*$} $t line
    gate { clasp::lvs::extract_log [garbled $t "$line\n" ""] }
} -result {gate: extraction log garbled: 1 feedback lines, the feedback count is 2}

test log-no-end {a clean log without its end mark fails} -body {
    gate { clasp::lvs::extract_log [garbled [clean_log] "CLASP-EXTRACT-END" ""] }
} -result {gate: extraction log garbled: 1 CLASP-EXTRACT-BEGIN and 0 CLASP-EXTRACT-END lines, expected one of each in that order}

test log-unknown-line {an unknown line inside the extraction's output of a clean log fails} -body {
    set t [garbled [clean_log] "CLASP-EXTRACT-FEEDBACK 0" "npvr: 1 warnnig\nCLASP-EXTRACT-FEEDBACK 0"]
    gate { clasp::lvs::extract_log $t }
} -result {gate: extraction log garbled: unparsed line in the extraction's output: 'npvr: 1 warnnig'}

test log-warning-line {a Warning line of Magic in an otherwise clean log is a warning, and magic_step's check quotes it} -body {
    set t [garbled [clean_log] "CLASP-EXTRACT-FEEDBACK 0" "Warning:  Ports \"VSS\" and \"VDD\" are electrically shorted.\nCLASP-EXTRACT-FEEDBACK 0"]
    gate { clasp::lvs::extract_warning_check $t lvs npvr x.log }
} -result {gate: Magic extraction (lvs) of npvr reported warnings: 'Warning:  Ports "VSS" and "VDD" are electrically shorted.' (see x.log)}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {!$failed} { file delete -force $build }
