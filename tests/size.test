# Tests of `tclsh clasp.tcl size` (tcl/size.tcl) on real ngspice runs:
#  - `size npvr -vdd 1.2 -itotal 200n -sch xschem/attempts/npvr_thesis.sch`
#    (the thesis's form, kept as npvr's first design attempt) prints the
#    hand/ngspice table with a verdict per quantity and writes
#    crosscheck.csv; `size anvr` and `size npcvr` run on their thesis forms
#    the same way; on a redesigned cell (xschem/npvr.sch, xschem/anvr.sch)
#    size says plainly that the thesis's equations do not cover it;
#  - the ngspice figures that size reports are held against a deck written
#    here (a dc sweep of temperature with .meas find, and an .ac sweep with
#    .meas find at 1 Hz) on the same sized netlist, to 0.1 %;
#  - the 20 % gate: a hand/ngspice pair just past 20 % on each side misses,
#    one just inside passes, for each quantity;
#  - planted patches (tests/faults/size-*.patch): the PTAT term of the slope
#    taken twice, the supply gain read as VDD/VREF, the threshold slope's
#    sign flipped; each makes `size npvr` exit 1 and list that quantity alone
#    as a miss, the others passing;
#  - garbled or removed input: a truncated .op, an .ac run without its 1 Hz
#    point, a missing node, a device sweep without a weak-inversion region:
#    each fails, never a pass;
#  - bad input: one line on stderr, exit 2.
#
#   tclsh tests/size.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build size]
source [file join $root tcl common.tcl]
source [file join $root tcl size.tcl]
namespace import testlib::rel testlib::gate

set quantities {ptat_slope gain isup vref}

# ---- the runs ---------------------------------------------------------------------
set npvr [testlib::clasp size npvr -vdd 1.2 -itotal 200n -sch xschem/attempts/npvr_thesis.sch]
set npvr_dir [file join $build npvr_thesis size]
set npvr_csv [testlib::read_csv [file join $npvr_dir crosscheck.csv]]

test size-npvr-runs {size npvr -vdd 1.2 -itotal 200n on the thesis form (attempt 1) completes with every quantity within 20 %} -body {
    lindex $npvr 0
} -result 0

test size-npvr-table {the table has one row per quantity: hand, ngspice, difference, verdict} -body {
    set out [lindex $npvr 1]
    set rows {}
    foreach label {{slope of V_PTAT} {supply gain} {supply current} {VREF, 27 C}} {
        lappend rows [regexp -line -- "^\\s+[string map {( \\( ) \\)} $label].*\\s(-?\[0-9.\]+) %\\s+(pass|miss)\\s*\$" $out]
    }
    set rows
} -result {1 1 1 1}

test size-npvr-csv {crosscheck.csv holds the four quantities, each with a verdict} -body {
    lmap r $npvr_csv { list [dict get $r quantity] [dict get $r verdict] }
} -result {{ptat_slope pass} {gain pass} {isup pass} {vref pass}}

test size-npvr-terms {the report prints each term of (3-19), (3-23), (3-24), (3-25) and the implications for rows 1, 3, 4, 5} -body {
    set out [lindex $npvr 1]
    lmap re {{\(3-19\) V_G3 = V_PTAT} {\(3-23\) VREF} {\(3-24\) VREF = VDD term} {\(3-25\) dVREF/dT} {row 1 supply current} {row 3 line sensitivity} {row 4 PSRR} {row 5 start-up} {sized W/L x m}} {
        regexp -- $re $out
    }
} -result {1 1 1 1 1 1 1 1 1}

foreach rv {anvr npcvr} {
    set r [testlib::clasp size $rv -vdd 1.2 -itotal 200n -sch xschem/attempts/${rv}_thesis.sch]
    test size-$rv-runs "size $rv -vdd 1.2 -itotal 200n runs to its table (exit 0, or 1 with the misses named)" -body {
        set code [lindex $r 0]
        set table [regexp {cross-check against ngspice} [lindex $r 1]]
        list [expr {$code == 0 || ($code == 1 && [regexp {differ by more than 20 % for} [lindex $r 2]])}] $table
    } -result {1 1}
}

# ---- ngspice's figures against a deck written here --------------------------------
# The sized netlist of the npvr run, swept in temperature (-40 to 125 C in
# two steps of 82.5 C) at 1.2 V with .meas find, and in frequency (.ac dec
# 1 from 1 Hz) with .meas find at 1 Hz.
proc own_deck {dir} {
    set sized [file join $::npvr_dir sized.spice]
    file mkdir $dir
    file copy -force $sized [file join $dir sized.spice]
    set d "* independent check of the size cross-check\n[clasp::model_lines tt]"
    append d ".include sized.spice\nVdd vdd 0 dc 1.2 ac 1\nX1 vdd vref 0 npvr_thesis\n"
    append d ".control\ndc temp -40 125 82.5\n"
    append d "meas dc vp_lo find v(x1.n3) at=-40\nmeas dc vp_hi find v(x1.n3) at=125\n"
    append d "let slope = (vp_hi - vp_lo) / 165\necho OWN slope \$&slope\n"
    append d "dc temp 27 28 1\nmeas dc ir find i(vdd) at=27\nmeas dc vr find v(vref) at=27\n"
    append d "echo OWN isup \$&ir\necho OWN vref \$&vr\n"
    append d "ac dec 1 1 10\nmeas ac g find vm(vref) at=1\necho OWN gain \$&g\necho OWN-DONE\n.endc\n.end\n"
    testlib::write [file join $dir own.cir] $d
    clasp::spiceinit $dir
    set here [pwd]; cd $dir
    catch {exec ngspice -b own.cir >& own.log}
    cd $here
    set log [testlib::slurp [file join $dir own.log]]
    set out [dict create]
    foreach {- k v} [regexp -all -inline -line {^OWN (\S+) (\S+)\s*$} $log] { dict set out $k $v }
    return $out
}
set own [own_deck [file join $build own]]
set sim [dict create]
foreach r $npvr_csv { dict set sim [dict get $r quantity] [dict get $r ngspice] }

test size-own-deck-ran {the deck written here gives four figures} -body {
    lsort [dict keys $own]
} -result {gain isup slope vref}

foreach {q ok} {ptat_slope slope gain gain vref vref} {
    test size-sim-$q "size's ngspice figure for $q agrees with a .meas of a deck written here (0.1 %)" -body {
        set a [dict get $sim $q]; set b [dict get $own $ok]
        expr {[rel $a $b] < 1e-3 ? "same" : "$a vs $b"}
    } -result same
}
test size-sim-isup {size's ngspice supply current is the current drawn from VDD (sign and size, 0.1 %)} -body {
    set a [dict get $sim isup]; set b [expr {-[dict get $own isup]}]
    expr {[rel $a $b] < 1e-3 && $a > 0 ? "same" : "$a vs $b"}
} -result same

# ---- the 20 % gate ------------------------------------------------------------------
foreach q $quantities {
    foreach {case factor want} {past-high 1.2001 miss inside-high 1.1999 pass past-low 0.7999 miss inside-low 0.8001 pass} {
        test size-gate-$q-$case "$q: hand at $factor times ngspice: $want" -body {
            set hand [dict create ptat_slope 1.0 gain 1.0 isup 1.0 vref 1.0]
            set simf $hand
            dict set hand $q $factor
            lassign [clasp::size::crosscheck_rows $hand $simf] rows misses
            list $misses [lmap r $rows { lindex $r 5 }]
        } -result [list [expr {$want eq "miss" ? $q : ""}] [lmap x $quantities { expr {$x eq $q ? $want : "pass"} }]]
    }
    test size-gate-$q-negative "$q: a figure of the opposite sign misses" -body {
        lindex [clasp::size::compare $q -1.0 1.0] 1
    } -result miss
}
test size-gate-nan {a figure that is not a number cannot be compared: it fails} -body {
    gate { clasp::size::compare x nan 1.0 }
} -match glob -result {gate: x: 'nan' is not a finite number}
test size-gate-zero {an ngspice figure of zero cannot be compared: it fails} -body {
    gate { clasp::size::compare x 1.0 0 }
} -match glob -result {gate: x: the ngspice figure is zero*}
test size-gate-tolerance {the tolerance is the brief's 20 %} -body {
    set clasp::size::tolerance
} -result 0.20

# ---- planted patches ------------------------------------------------------------------
# Each runs `size npvr` in a patched copy; the device sweeps already made
# are copied into the copy's build folder so that only the sizing and the
# cross-check run again.
foreach {patch quantity} {size-ptat-twice ptat_slope size-gain-inverted gain size-vth-slope-sign ptat_slope} {
    test size-fault-$patch "planted $patch: size npvr exits 1 with $quantity alone as the miss" -body {
        testlib::patched_copy $patch
        set fb [file join $build fault-$patch]
        file mkdir [file join $fb size]
        file copy -force [file join $build size params] [file join $fb size params]
        lassign [testlib::run_patched $patch size npvr -vdd 1.2 -itotal 200n -sch xschem/attempts/npvr_thesis.sch] code out err
        set csv [testlib::read_csv [file join $fb npvr_thesis size crosscheck.csv]]
        list $code [regexp "differ by more than 20 % for: $quantity\$" [string trim $err]] \
            [lmap r $csv { expr {[dict get $r verdict] eq "miss" ? [dict get $r quantity] : [continue]} }]
    } -result [list 1 1 $quantity]
}

# ---- garbled or removed input ------------------------------------------------------------
set log [testlib::slurp [file join $npvr_dir crosscheck ngspice.log]]
test size-parse-intact {the cross-check log of the run parses} -body {
    dict exists [clasp::size::parse_crosscheck $log] gain
} -result 1
test size-parse-truncated-op {a truncated .op (its last figure cut) fails} -body {
    set cut [string range $log 0 [expr {[string first "CLASP-OP 125 isup" $log] - 1}]]
    append cut "\nCLASP-AC gain 0.3\nCLASP-SIZE-DONE\n"
    gate { clasp::size::parse_crosscheck $cut }
} -match glob -result {gate: cross-check: no isup at 125 C*}
test size-parse-no-ac {an .ac run without its 1 Hz point fails} -body {
    regsub -line {^CLASP-AC gain.*$} $log {} cut
    gate { clasp::size::parse_crosscheck $cut }
} -match glob -result {gate: cross-check: no supply gain at 1 Hz*}
test size-parse-no-end {a run without its end mark fails} -body {
    gate { clasp::size::parse_crosscheck [string map {CLASP-SIZE-DONE {}} $log] }
} -result {gate: the cross-check run did not finish}
test size-parse-empty-value {a figure line without its value (a node ngspice does not know) fails} -body {
    regsub -line {^(CLASP-OP 27 vptat) \S+$} $log {\1} cut
    gate { clasp::size::parse_crosscheck $cut }
} -match glob -result {gate: cross-check: unparsed line 'CLASP-OP 27 vptat*}
test size-missing-node {the cross-check on a netlist without the V_PTAT node fails} -body {
    set dir [file join $build nonode]
    file mkdir $dir
    set t [testlib::slurp [file join $npvr_dir sized.spice]]
    set sized [testlib::write [file join $dir sized.spice] [regsub -all {\mn3\M} $t n3x]]
    gate { clasp::size::run_crosscheck npvr $sized 1.2 tt [file join $dir run] npvr_thesis }
} -match glob -result {gate: cross-check: *}

test size-sweep-without-weak-inversion {a device sweep whose curves start above the threshold: size fails with one line} -body {
    set fb [file join $build garbled-sweep]
    file mkdir [file join $fb size]
    file copy -force [file join $build size params] [file join $fb size params]
    set f [file join $fb size params tt [clasp::devparams::key nfet 27 0.5].txt]
    set data [clasp::devparams::read_cache $f]
    dict for {ti byv} [dict get $data transfer] {
        dict for {vi curve} $byv {
            dict set data transfer $ti $vi [lmap p $curve { expr {[lindex $p 0] >= 0.9 ? $p : [continue]} }]
        }
    }
    clasp::devparams::write_cache $f $data
    set saved $::env(CLASP_BUILD)
    set ::env(CLASP_BUILD) $fb
    lassign [testlib::clasp size npvr -sch xschem/attempts/npvr_thesis.sch] code out err
    set ::env(CLASP_BUILD) $saved
    list $code [llength [split [string trim $err] \n]] [regexp {no weak-inversion region} $err] [regexp {pass} $out]
} -result {1 1 1 0}


# ---- the redesigned cells: not the thesis's form -------------------------------------------
# xschem/npvr.sch and xschem/anvr.sch are design attempts that leave the
# thesis's equations (docs/<rival>-attempts.md): size says so plainly and
# gives no hand figure.
foreach rv {npvr anvr} {
    test size-$rv-not-covered "size $rv on the redesigned cell: exit 1, one line naming the cell, coverage.csv and a report naming each term not covered" -body {
        lassign [testlib::clasp size $rv] code out err
        set cov [testlib::read_csv [file join $build $rv size coverage.csv]]
        list $code [llength [split [string trim $err] \n]] [regexp {does not cover this cell} $err] \
            [lmap r $cov { dict get $r covered }] [regexp {Not covered by this hand analysis: the thesis's equations} $out] \
            [regexp "size $rv -sch xschem/attempts/${rv}_thesis.sch" $out] [file exists [file join $build $rv size crosscheck.csv]]
    } -result {1 1 1 no 1 1 0}
}
test size-sch-missing {size -sch of a file that is not there: exit 2, one line} -body {
    lassign [testlib::clasp size npvr -sch xschem/attempts/nosuch.sch] code out err
    list $code [llength [split [string trim $err] \n]]
} -result {2 1}

# ---- bad input ---------------------------------------------------------------------------
proc bad {args} {
    lassign [testlib::clasp {*}$args] code out err
    list $code [llength [split [string trim $err] \n]]
}
set n 0
foreach {argv envover} {
    {size npvr -vdd 0} {}
    {size npvr -vdd abc} {}
    {size npvr -vdd 2.5} {}
    {size npvr -itotal -1} {}
    {size npvr -itotal 200x} {}
    {size npvr -corner xx} {}
    {size npvr -corner {tt ss}} {}
    {size nosuch} {}
    {size} {}
    {size npvr -bogus 1} {}
    {size npvr} {PDK nokit}
} {
    test size-bad-[incr n] "bad input '$argv' [expr {$envover ne "" ? "with $envover" : ""}]: one line, exit 2" -body {
        set saved [array get ::env]
        foreach {k v} $envover { set ::env($k) $v }
        set r [bad {*}$argv]
        foreach {k v} $envover { unset ::env($k) }
        array set ::env $saved
        set r
    } -result {2 1}
}

cleanupTests
