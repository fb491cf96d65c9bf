# Tests of the layout step: tcl/layout.tcl and layout/npvr.tcl.
#
#   tclsh tests/layout.test     (from the repository root)
#
# Runs xschem, Magic and netgen in its own build folder (CLASP_BUILD set by
# testlib::fresh_build).
#   cli-*     `tclsh clasp.tcl layout npvr`: the files, the printed box and
#             area; bad input is one line on stderr and exit 2 (unknown
#             rival, option or extra argument, rival not built, wrong kit
#             name nokit, missing tool, missing schematic); a layout script
#             that fails is exit 1 and leaves the earlier layout in place
#   bbox-*    the box line of the Magic log: missing, repeated, garbled or
#             empty fails
#   build-*   the npvr layout drawn from the schematic of the day: DRC 0 on
#             the full deck, LVS passes against the schematic
#   sizes-*   the same script on netlists with other sizes (written here at
#             run time from the schematic's netlist): the sizes come from the
#             netlist (DRC 0, LVS passes against that netlist), among them
#             the first sizes (all W=1 L=4), the resized cell (M1/M2 W=8
#             L=0.35, within 0.012 mm2) and short devices at the kit's
#             minimum L=0.15 (never stacked: m cells side by side); damaged
#             netlists and L under 0.15 stop the script
#   fault-*   planted faults, each a patch of layout/npvr.tcl applied to a
#             copy of the repository (the layout is drawn in the copy by
#             `tclsh clasp.tcl layout npvr`):
#             layout-short-vref.patch (VREF shorted to the neighbouring
#             track's net): LVS must fail;
#             layout-missized-device.patch (XMD drawn with W 5 % over the
#             schematic's): caught twice, by the device size check of
#             clasp::lvs::extract (it stops) and by netgen (property error on
#             XMD's W, on the netlist of Magic's LVS extraction step run
#             directly); the same Magic step and netgen pass on the unpatched
#             layout;
#             layout-open-net.patch (one via1 on net NG left out, NG split in
#             two): caught by netgen LVS alone (one net more in the layout);
#             extraction's port and size checks and the full DRC (0 errors)
#             do not catch it

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build layout]
source [file join $root tcl common.tcl]
source [file join $root tcl layout.tcl]
source [file join $root tcl drc.tcl]
source [file join $root tcl lvs.tcl]

namespace import testlib::gate


# ---- cli ---------------------------------------------------------------------

set cli [testlib::clasp layout npvr]
set final [file join $build npvr layout]

test cli-runs {`layout npvr` exits 0 and prints the paths, box and area} -body {
    lassign $cli code out err
    list $code [regexp -line {^mag: +\S+npvr\.mag$} $out] [regexp -line {^gds: +\S+npvr\.gds$} $out] \
        [regexp -line {^area: +[0-9.]+ mm2} $out] $err
} -result {0 1 1 1 {}}

test cli-files {the published folder holds the cell, its device cells and a GDS, none empty} -body {
    set bad {}
    foreach f [list npvr.mag npvr.gds npvr.sch.spice] {
        set p [file join $final $f]
        if {![file exists $p] || [file size $p] == 0} { lappend bad $f }
    }
    list $bad [expr {[llength [glob -nocomplain -directory $final sky130_fd_pr__*.mag]] > 0}] \
        [llength [glob -nocomplain -directory [file dirname $final] layout.tmp*]]
} -result {{} 1 0}

test cli-area {the printed area is the printed width times height} -body {
    lassign $cli code out err
    regexp -line {^bbox: +([0-9.]+) x ([0-9.]+) um$} $out -> w h
    regexp -line {^area: +([0-9.]+) mm2} $out -> a
    expr {abs($a - $w * $h / 1e6) < 1e-6 && $w > 1 && $h > 1}
} -result 1

foreach {name args pattern} {
    unknown-rival  {layout nosuch}       {clasp: unknown rival 'nosuch'*}
    unknown-option {layout -fast npvr}   {clasp: unknown option '-fast'*}
    extra-argument {layout npvr npvr}    {clasp: expected one rival, got 2 arguments*}
    no-rival       {layout}              {clasp: expected one rival, got 0 arguments*}
    not-built      {layout anvr}         {clasp: the layout of rival 'anvr' is not built yet (it stands on the unmet list)}
    not-built-npcvr {layout npcvr}       {clasp: the layout of rival 'npcvr' is not built yet (it stands on the unmet list)}
} {
    test cli-$name "bad input ($args): one line on stderr, exit 2" -body {
        lassign [testlib::clasp {*}$args] code out err
        list $code [llength [split [string trim $err] \n]] [string match $pattern [string trim $err]]
    } -result {2 1 1}
}

test cli-wrong-kit {a wrong kit name (nokit): exit 2} -body {
    set ::env(PDK) nokit
    lassign [testlib::clasp layout npvr] code out err
    unset ::env(PDK)
    list $code [string match "clasp: process kit 'nokit' not found*" [string trim $err]]
} -result {2 1}

test cli-missing-tool {without magic and xschem on PATH: exit 2} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $build nopath]
    set code [catch {exec [info nameofexecutable] [file join $root clasp.tcl] layout npvr 2>@1} msg opts]
    set ::env(PATH) $saved
    list [lindex [dict get $opts -errorcode] 2] [string match "clasp: required tool * not found on PATH*" $msg]
} -result {2 1}

test cli-missing-schematic {a copy without xschem/npvr.sch: exit 2} -body {
    set copy [testlib::copy_repo nosch]
    file delete [file join $copy xschem npvr.sch]
    lassign [testlib::clasp_in $copy layout npvr] code out err
    list $code [string match "clasp: file missing: *npvr.sch*" [string trim $err]]
} -result {2 1}

test cli-failed-run-keeps-layout {a layout script that stops with an error exits 1 and the earlier layout stays} -body {
    set before [testlib::slurp [file join $final npvr.mag]]
    set copy [testlib::copy_repo garbled]
    # garble the script: a device model it does not know
    testlib::edit [file join $copy layout npvr.tcl] "sky130_fd_pr__nfet_01v8 { set type n }" "nfet_garbled { set type n }"
    lassign [testlib::clasp_in $copy layout npvr] code out err
    list $code [string match "clasp: FAIL: CLASP-LAYOUT-ERROR*" [lindex [split [string trim $err] \n] 0]] \
        [expr {[testlib::slurp [file join $final npvr.mag]] eq $before}] [file isdirectory $final.failed]
} -result {1 1 1 1}

# ---- bbox line of the Magic log ---------------------------------------------------

test bbox-good {the box line gives width and height} -body {
    clasp::layout::bbox_line "x\nCLASP-LAYOUT-BBOX 0.000 -0.600 51.525 22.530\nCLASP-MAGIC-DONE\n"
} -result {51.525 23.13}
foreach {name text pattern} {
    missing  "CLASP-MAGIC-DONE\n"                                                        {gate: layout log holds 0 *}
    twice    "CLASP-LAYOUT-BBOX 0 0 1 1\nCLASP-LAYOUT-BBOX 0 0 1 1\n"                  {gate: layout log holds 2 *}
    garbled  "CLASP-LAYOUT-BBOX 0 0 1x 1\n"                                              {gate: unparsed bounding box line*}
    short    "CLASP-LAYOUT-BBOX 0 0 1\n"                                                 {gate: unparsed bounding box line*}
    empty    "CLASP-LAYOUT-BBOX 0 0 0 5\n"                                               {gate: empty bounding box*}
} {
    test bbox-$name-fails "a $name box line fails" -body {
        gate { clasp::layout::bbox_line $text }
    } -match glob -result $pattern
}

# ---- build: DRC and LVS of the npvr layout ------------------------------------------

set lay [clasp::layout::build npvr [file join $build build]]

test build-result {build returns the cell, files, box and area} -body {
    list [dict get $lay cell] [file tail [dict get $lay mag]] [file tail [dict get $lay gds]] \
        [expr {abs([dict get $lay area_mm2] - [dict get $lay width_um] * [dict get $lay height_um] / 1e6) < 1e-12}]
} -result {npvr npvr.mag npvr.gds 1}

test build-drc-zero {the npvr layout has 0 errors on the full deck} -body {
    set d [clasp::drc::run npvr [dict get $lay dir] [file join $build drc]]
    list [dict get $d count] [gate { clasp::drc::gate $d }]
} -result {0 pass}

test build-lvs-passes {the npvr layout matches its schematic in LVS (pins, sizes, port order)} -body {
    set e [clasp::lvs::extract npvr [dict get $lay dir] [file join $build ext] [dict get $lay netlist]]
    set c [clasp::lvs::compare [dict get $e lvs] [dict get $lay netlist] npvr [file join $build lvs]]
    list [dict get $c verdict] [dict get $c reasons]
} -result {pass {}}

# ---- sizes from the netlist ----------------------------------------------------------

# resized: the schematic's LVS netlist with every device's W, L and m replaced
# The size sets below are those of npvr's thesis form (XM1 .. XM8), kept as
# its first design attempt: its LVS netlist, the cell renamed npvr, is the
# base netlist of these tests, whatever npvr's schematic is today.
set thesis_net [clasp::xschem_netlist [file join $root xschem attempts npvr_thesis.sch] \
    [file join $build sizes-base] npvr_thesis.spice lvs]
testlib::write [file join $build sizes-base npvr.spice] \
    [regsub -all -line {^(\.subckt|\.ends)\s+npvr_thesis\M} [testlib::slurp $thesis_net] {\1 npvr}]
proc resized {name map} {
    set text [testlib::slurp [file join $::build sizes-base npvr.spice]]
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s} $line -> dev] && [dict exists $map $dev]} {
            lassign [dict get $map $dev] w l m
            regsub {W=\S+} $line "W=$w" line
            regsub {L=\S+} $line "L=$l" line
            regsub {m=\S+} $line "m=$m" line
        }
        lappend out $line
    }
    return [testlib::write [file join $::build sizes $name.spice] [join $out \n]]
}

# draw: layout/npvr.tcl on a netlist, in a folder of its own
proc draw {name netlist} {
    set dir [file join $::build sizes $name]
    file delete -force $dir
    file mkdir $dir
    clasp::magic_run [file join $::root layout npvr.tcl] [file join $dir magic.log] $dir \
        [list CLASP_NETLIST $netlist CLASP_OUTDIR $dir CLASP_CELL npvr] 600
    return $dir
}

# the first sizes of the schematic (all W=1 L=4, M8 m=10), kept here so that
# they stay drawn when the schematic's sizes change
set firstsizes {XM1 {1 4 1} XM2 {1 4 1} XM3 {1 4 1} XM4 {1 4 1}
                XM5 {1 4 1} XM6 {1 4 1} XM7 {1 4 1} XM8 {1 4 10}}
# first:    the first sizes
# resized:  the resized cell (M1/M2 W=8 L=0.35 was 6 met1.2 errors before the
#           drain and source columns kept clear of the gate)
# short:    L=0.15 (the kit's minimum) on every device, nfets and pfets, W
#           from 0.42 to 20, m=2 and m=3 drawn as cells side by side
# (smallest and mixed: L=0.5 stacks drawn side by side, L=0.51 stacks of 5)
foreach {name map} [list \
    smallest {XM1 {0.5 0.5 2} XM2 {0.5 0.5 2} XM3 {0.5 0.5 2} XM4 {0.5 0.5 2}
              XM5 {0.5 0.5 2} XM6 {0.5 0.5 2} XM7 {0.5 0.5 1} XM8 {0.5 0.5 3}} \
    mixed    {XM1 {3.01 0.51 5} XM2 {3.01 0.51 5} XM3 {1 4 1} XM4 {1 4 1}
              XM5 {0.77 1.23 1} XM6 {0.77 1.23 1} XM7 {2.5 7.33 1} XM8 {2.5 7.33 11}} \
    first    $firstsizes \
    resized  {XM1 {8 0.35 1} XM2 {8 0.35 1} XM3 {0.85 8 1} XM4 {0.85 8 1}
              XM5 {0.5 1.5 1} XM6 {0.5 1.5 1} XM7 {1.5 2 1} XM8 {8 0.7 1}} \
    short    {XM1 {0.42 0.15 1} XM2 {0.42 0.15 1} XM3 {20 0.15 1} XM4 {20 0.15 1}
              XM5 {0.42 0.15 2} XM6 {0.42 0.15 2} XM7 {1 0.15 1} XM8 {3 0.15 3}} \
] {
    test sizes-$name "layout of a netlist with other sizes ($name): DRC 0 and LVS against that netlist passes" -body {
        set net [resized $name $map]
        set dir [draw $name $net]
        set d [clasp::drc::run npvr $dir [file join $build sizes $name-drc]]
        set e [clasp::lvs::extract npvr $dir [file join $build sizes $name-ext] $net]
        set c [clasp::lvs::compare [dict get $e lvs] $net npvr [file join $build sizes $name-lvs]]
        list [dict get $d count] [dict get $c verdict] [dict get $c reasons]
    } -result {0 pass {}}
}

test sizes-resized-area {the resized cell's bounding box is at most 0.012 mm2 (the specification's area)} -body {
    lassign [clasp::layout::bbox_line [testlib::slurp [file join $build sizes resized magic.log]]] w h
    list [expr {$w * $h / 1e6 <= 0.012}] [expr {$w > 1 && $h > 1}]
} -result {1 1}

test sizes-short-side-by-side {short devices with m > 1 are drawn as m cells of one unit (xm5, xm6: 2; xm8: 3), not stacked} -body {
    set text [testlib::slurp [file join $build sizes short npvr.mag]]
    set uses [regexp -all -line -inline {^use\s+\S+\s+\S+} $text]
    set names [lsort [lmap u $uses {lindex $u 2}]]
    list [llength [lsearch -all -glob $names xm5_*]] [llength [lsearch -all -glob $names xm6_*]] \
        [llength [lsearch -all -glob $names xm8_*]] [llength $names]
} -result {2 2 3 12}

test sizes-other-netlist-fails-lvs {the layout drawn from one netlist fails LVS against a netlist with another W (the sizes are not fixed in the script)} -body {
    set net [resized w-other {XM8 {1.5 4 10}}]
    set e [clasp::lvs::extract npvr [dict get $lay dir] [file join $build sizes w-other-ext] [dict get $lay netlist]]
    set c [clasp::lvs::compare [dict get $e lvs] $net npvr [file join $build sizes w-other-lvs]]
    dict get $c verdict
} -result fail

# damaged netlists: edits of the netlist with the first sizes (not of the
# schematic's netlist, whose sizes change)
foreach {name edit pattern} {
    garbled-w     {W=1 W=1x}                                            {*CLASP-LAYOUT-ERROR*w='1x' is not a number*}
    unknown-model {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_garbled}  {*CLASP-LAYOUT-ERROR*device model 'sky130_fd_pr__pfet_garbled' is not drawn*}
    no-subckt     {{.subckt npvr} {.subckt other}}                       {*CLASP-LAYOUT-ERROR*no .subckt npvr*}
    nf-2          {nf=1 nf=2}                                           {*CLASP-LAYOUT-ERROR*nf=2 outside*}
    l-under-min   {L=4 L=0.14}                                          {*CLASP-LAYOUT-ERROR*l=0.14 outside what this script draws (0.15..100)*}
} {
    test sizes-$name-stops "a damaged netlist ($name) stops the layout script" -body {
        set net [resized $name $firstsizes]
        testlib::edit $net {*}$edit
        set r [gate { draw $name $net }]
        list [string match "gate: Magic script npvr.tcl did not finish*" $r] \
            [string match $pattern [testlib::slurp [file join $build sizes $name magic.log]]] \
            [file exists [file join $build sizes $name npvr.gds]]
    } -result {1 1 0}
}

test sizes-missing-netlist-stops {a missing netlist stops the layout script} -body {
    set r [gate { draw missing [file join $build sizes nosuch.spice] }]
    list [string match "gate: Magic script npvr.tcl did not finish*" $r] \
        [string match "*CLASP-LAYOUT-ERROR: netlist not readable*" [testlib::slurp [file join $build sizes missing magic.log]]]
} -result {1 1}

# ---- planted fault: VREF shorted to a neighbouring net --------------------------------

test fault-short-vref-lvs-fails {the layout with VREF shorted to the neighbouring track fails LVS} -body {
    testlib::patched_copy layout-short-vref
    set r [testlib::run_patched layout-short-vref layout npvr]
    set fdir [file join [lindex $r 3] npvr layout]
    set why ""
    set c [gate {
        set e [clasp::lvs::extract npvr $fdir [file join $build fault-ext] [file join $fdir npvr.sch.spice]]
        set v [clasp::lvs::compare [dict get $e lvs] [file join $fdir npvr.sch.spice] npvr [file join $build fault-lvs]]
        set why [dict get $v reasons]
        clasp::lvs::gate $v
    }]
    list [lindex $r 0] [string match "gate: LVS failed: *" $c] [expr {[llength $why] > 0}]
} -result {0 1 1}

# ---- planted faults drawn in a patched copy -----------------------------------------

# fault_layout: the layout drawn by `tclsh clasp.tcl layout npvr` in a copy of
# the repository with tests/faults/NAME.patch applied (drawn once per test
# file); returns {exit-code layout-folder}.
proc fault_layout {name} {
    if {![info exists ::fault_layouts($name)]} {
        testlib::patched_copy $name
        set r [testlib::run_patched $name layout npvr]
        set ::fault_layouts($name) [list [lindex $r 0] [file join [lindex $r 3] npvr layout]]
    }
    return $::fault_layouts($name)
}

# sch_size: W or L of a device in a schematic LVS netlist
proc sch_size {netlist dev key} {
    if {![regexp -line -nocase "^$dev\\s.*\\s$key=(\\S+)" [testlib::slurp $netlist] -> v]} {
        error "no $key of $dev in $netlist"
    }
    return $v
}

# ---- planted fault: XMD mis-sized (W 5 % over the schematic's) ------------------------

test fault-missized-device-extract-stops {XMD drawn with W 5 % over the schematic's: the device size check of clasp::lvs::extract stops on it} -body {
    lassign [fault_layout layout-missized-device] code fdir
    set sch [file join $fdir npvr.sch.spice]
    set x [gate { clasp::lvs::extract npvr $fdir [file join $build fault-missized-ext] $sch }]
    # the W the patch draws: the schematic's W x 1.05 on the 0.01 um grid
    set want [expr {round([sch_size $sch XMD W] * 105.0) / 100.0}]
    set l [sch_size $sch XMD L]
    set got ""
    regexp {layout w=(\S+) l=(\S+) matches no schematic device} $x -> got gotl
    list $code [string match "gate: device size differs (sky130_fd_pr__nfet_01v8): layout w=* matches no schematic device within 1.0 % *" $x] \
        [expr {$got ne "" && abs($got - $want) < 1e-9 && abs($gotl - $l) < 1e-9}]
} -result {0 1 1}

test fault-missized-device-netgen-property-error {XMD drawn with W 5 % over the schematic's: netgen LVS of Magic's LVS netlist (extraction step run directly, without extract's size check) fails with a property error on XMD's W, the topology matching} -body {
    lassign [fault_layout layout-missized-device] code fdir
    set sch [file join $fdir npvr.sch.spice]
    set work [file join $build fault-missized-magic]
    set out [clasp::lvs::magic_step lvs npvr $fdir $work [file join $work npvr.lvs.spice]]
    set c [clasp::lvs::compare $out $sch npvr [file join $build fault-missized-lvs]]
    set rep [testlib::slurp [dict get $c report]]
    set reasons [dict get $c reasons]
    # netgen's line for the device: "w circuit1: <layout W>   circuit2: <schematic W>"
    set w1 ""; set w2 ""
    regexp {xmd/sky130_fd_pr__nfet_01v8\S* vs\. sky130_fd_pr__nfet_01v8:MD:\s*\n\s*w circuit1: (\S+)\s+circuit2: (\S+)} $rep -> w1 w2
    set want [expr {round([sch_size $sch XMD W] * 105.0) / 100.0}]
    list $code [dict get $c verdict] \
        [expr {"LVS JSON, cell npvr/npvr: property errors" in $reasons}] \
        [regexp -line {^Netlists match uniquely with property errors\.} $rep] \
        [expr {"LVS report holds 'Netlists do not match'" in $reasons}] \
        [expr {$w1 ne "" && abs($w1 - $want) < 1e-9 && abs($w2 - [sch_size $sch XMD W]) < 1e-9}] \
        [string match "gate: LVS failed: *" [gate { clasp::lvs::gate $c }]]
} -result {0 fail 1 1 0 1 1}

test fault-missized-device-control {the same Magic extraction step and netgen run on the unpatched layout pass} -body {
    set work [file join $build control-magic]
    set out [clasp::lvs::magic_step lvs npvr [dict get $lay dir] $work [file join $work npvr.lvs.spice]]
    set c [clasp::lvs::compare $out [dict get $lay netlist] npvr [file join $build control-lvs]]
    list [dict get $c verdict] [dict get $c reasons]
} -result {pass {}}

# ---- planted fault: net NG opened (one via1 left out) ---------------------------------

test fault-open-net-lvs-fails {NG opened in the layout: extraction's port and size checks pass, netgen LVS fails with a net mismatch (one net more in the layout)} -body {
    lassign [fault_layout layout-open-net] code fdir
    set sch [file join $fdir npvr.sch.spice]
    # the patch prints the column whose via1 it left out
    set cut [regexp -line {^CLASP-TEST-BUG: via1 left out on NG at the [ds] column of \S+$} \
        [testlib::slurp [file join $fdir magic-layout.log]]]
    set e [clasp::lvs::extract npvr $fdir [file join $build fault-open-ext] $sch]
    set c [clasp::lvs::compare [dict get $e lvs] $sch npvr [file join $build fault-open-lvs]]
    set rep [testlib::slurp [dict get $c report]]
    set reasons [dict get $c reasons]
    set n1 0; set n2 0
    regexp {Number of nets: (\d+) \*\*Mismatch\*\*\s*\|Number of nets: (\d+) \*\*Mismatch\*\*} $rep -> n1 n2
    set nsch [llength [clasp::lvs::device_table [clasp::lvs::devices [testlib::slurp $sch] npvr]]]
    list $code $cut [expr {[dict get $e ndev] == $nsch}] [dict get $c verdict] \
        [expr {"LVS report holds 'Netlists do not match'" in $reasons}] \
        [expr {$n1 == $n2 + 1}] \
        [string match "gate: LVS failed: *" [gate { clasp::lvs::gate $c }]]
} -result {0 1 1 fail 1 1 1}

test fault-open-net-drc-zero {NG opened in the layout: the full DRC still counts 0 errors (DRC does not catch it; LVS does)} -body {
    lassign [fault_layout layout-open-net] code fdir
    set d [clasp::drc::run npvr $fdir [file join $build fault-open-drc]]
    list $code [dict get $d count] [gate { clasp::drc::gate $d }]
} -result {0 0 pass}

cleanupTests
