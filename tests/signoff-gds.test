# The three faults of the issue that reached a passing signoff before the
# signoff held the GDS, each planted in a copy of the sources and taken
# through `tclsh clasp.tcl signoff npvr`, which must exit 1 with the line of
# the step that decides it:
#  - gds-only-short.patch: a metal1 strip joining VSS and VDD painted after
#    the .mag is written and before `gds write` (only the GDS carries it):
#    the extraction of the GDS read back fails on Magic's warning that the
#    ports are shorted;
#  - strap-second-label.patch: a strap to the VDD track left out and a
#    second VDD port label put on the pfet rail: the extraction of the GDS
#    read back fails on Magic's warning of one label on two unconnected
#    nodes;
#  - klayout-offgrid.patch: a metal2 box lengthened by 2 nm in the GDS after
#    Magic wrote it (off the 5 nm grid): KLayout's deck fails it
#    (m2_OFFGRID); Magic's read-back of that GDS warns that it rescaled the
#    units, and the gds step stops on the warning (tests/klayout.test shows
#    that Magic's DRC of the shape snapped to its grid counts 0).
# Each run writes nothing into the copy's docs/ and reports/ (checked).
#
#   tclsh tests/signoff-gds.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build signoff-gds]

proc steps {dir} {
    set out [dict create]
    foreach r [testlib::read_csv [file join $dir steps.csv]] {
        dict set out [dict get $r step] [list [dict get $r status] [dict get $r detail]]
    }
    return $out
}
proc status {steps name} {
    if {![dict exists $steps $name]} { return missing }
    return [lindex [dict get $steps $name] 0]
}
proc detail {steps name} {
    if {![dict exists $steps $name]} { return "" }
    return [lindex [dict get $steps $name] 1]
}

foreach {fault step verdict pattern} {
    gds-only-short     extraction     error {Ports "VSS" and "VDD" are electrically shorted}
    strap-second-label extraction     error {Label "VDD" attached to more than one unconnected node}
    klayout-offgrid    {drc klayout}  fail  {m2_OFFGRID}
} {
    set copy [testlib::patched_copy $fault]
    set before [list [testlib::slurp [file join $copy docs npvr.md]] [testlib::slurp [file join $copy reports npvr-signoff.md]]]
    lassign [testlib::run_patched $fault signoff npvr] code out err fb
    set dir [file join $fb npvr signoff]
    if {![file exists [file join $dir steps.csv]]} { set dir $dir.failed }
    set st [steps $dir]
    test signoff-gds-$fault "planted $fault: signoff exits 1 and step '$step' is $verdict with the deciding line" -body {
        set line [lsearch -inline -regexp [split $out \n] "^  [string map {{ } {\s}} $step]\\s+[string toupper $verdict]\\s"]
        list $code [status $st $step] [string match "*$pattern*" [detail $st $step]] [string match "*$pattern*" $line]
    } -result [list 1 $verdict 1 1]
    test signoff-gds-$fault-docs "planted $fault: the copy's docs/npvr.md and reports/npvr-signoff.md stay byte-identical" -body {
        expr {[list [testlib::slurp [file join $copy docs npvr.md]] [testlib::slurp [file join $copy reports npvr-signoff.md]]] eq $before}
    } -result 1
}
test signoff-gds-offgrid-magic-read {klayout-offgrid: Magic's read-back of that GDS warns that it rescaled the units (the gds step stops on the warning), so Magic's DRC does not run on it; KLayout's deck, which reads the GDS itself, decides} -body {
    list [status $st gds] [string match "*units rescaled*" [detail $st gds]] [status $st drc]
} -result {error 1 error}

cleanupTests
