# Tests of `tclsh clasp.tcl unmet`: the list of binding rows not met, items
# not built and listed misses, and the ledger of rows once met.  Each case
# puts a hand-made figures file from tests/cases/ where the signoff step
# writes it (<build>/npvr/signoff/figures.csv) in a fresh build folder and
# runs the command as CI does.
#
#   tclsh tests/unmet.test       (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    clasp-test-unmet-[pid]-[clock clicks]]
set ::env(CLASP_BUILD) [file join $tmp build]
file mkdir $::env(CLASP_BUILD)
set cases [file join $root tests cases]

# run: runs the command line (a list) with the given build folder, from
# folder dir (default: the repository root).  Returns {exit stdout stderr}.
proc run {build argv {dir ""}} {
    if {$dir eq ""} { set dir $::root }
    set out [file join $::tmp out.txt]
    set err [file join $::tmp err.txt]
    set saved $::env(CLASP_BUILD)
    set ::env(CLASP_BUILD) $build
    set here [pwd]
    cd $dir
    set code 0
    if {[catch {exec [info nameofexecutable] clasp.tcl {*}$argv >$out 2>$err} res opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "crash: $res"}]
    }
    cd $here
    set ::env(CLASP_BUILD) $saved
    set f [open $out]; set o [read $f]; close $f
    set f [open $err]; set e [read $f]; close $f
    return [list $code $o $e]
}
set n 0
# build: a fresh build folder holding figures file $case (from tests/cases)
# for rival npvr; "" for none.
proc build {case {rival npvr}} {
    set b [file join $::tmp b[incr ::n]]
    file mkdir $b
    if {$case ne ""} {
        file mkdir [file join $b $rival signoff]
        file copy [file join $::cases $case] [file join $b $rival signoff figures.csv]
    }
    return $b
}
proc unmet {case ledger {listed unmet-listed-none.txt}} {
    run [build $case] [list unmet -ledger [file join $::cases $ledger] -listed [file join $::cases $listed]]
}
# section: the lines of stdout from header line starting with $start up to
# the next blank line
proc section {text start} {
    set out {}
    set on 0
    foreach l [split $text \n] {
        if {[string match "$start*" $l]} { set on 1; continue }
        if {$on && $l eq ""} break
        if {$on} { lappend out $l }
    }
    return [join $out \n]
}
proc lines1 {text} { llength [lsearch -all -inline -not [split [string trimright $text \n] \n] {}] }

# ---- plain runs -------------------------------------------------------------------------
test unmet-1 {nothing measured, empty ledger: exit 0, rows listed as not measured (npvr, every bench built) or not built (anvr's layout)} -body {
    lassign [unmet "" unmet-ledger-empty.csv] code out err
    set a [section $out "(a)"]
    list $code [regexp {npvr row 2 Box-method temperature coefficient \(at most 150 ppm/degC\): not measured in this build} $a] \
        [regexp {npvr row 3 [^\n]*: not measured in this build} $a] [regexp {npvr row 5 [^\n]*: not measured in this build} $a] \
        [regexp {anvr row 5 [^\n]*: not built: the layout of anvr} $a]
} -result {0 1 1 1 1}

test unmet-2 {met rows 1 and 2 are not in the list; the rest are} -body {
    lassign [unmet unmet-figures-met.csv unmet-ledger-empty.csv] code out err
    set a [section $out "(a)"]
    list $code [regexp {npvr row 1 } $a] [regexp {npvr row 2 } $a] [regexp {npvr row 3 } $a] [regexp {met in this build: 2} $a]
} -result {0 0 0 1 1}

test unmet-3 {a missed row is listed with its figure, its worst corner and its run} -body {
    lassign [unmet unmet-figures-missed-row2.csv unmet-ledger-empty.csv] code out err
    set a [section $out "(a)"]
    list $code [regexp {npvr row 2 [^\n]*: missed at ss; best figure of this build 150.2 ppm/degC \(worst corner ss\), run: tclsh clasp.tcl signoff npvr \(2026-12-17\)} $a] [regexp {npvr row 1 } $a]
} -result {0 1 0}

test unmet-4 {row 1 just past 1 uA at ff alone is listed; just inside it is not} -body {
    lassign [unmet unmet-figures-missed-row1.csv unmet-ledger-empty.csv] c1 o1
    lassign [unmet unmet-figures-inside-row1.csv unmet-ledger-empty.csv] c2 o2
    list $c1 [regexp {npvr row 1 [^\n]*: missed at ff; best figure of this build 1.001e-06 A \(worst corner ff\)} $o1] \
         $c2 [regexp {npvr row 1 } [section $o2 "(a)"]]
} -result {0 1 0 0}

test unmet-5 {row 2 just inside the limit at ss is met and not listed} -body {
    lassign [unmet unmet-figures-inside-row2.csv unmet-ledger-row2.csv] code out err
    list $code [regexp {npvr row 2 } [section $out "(a)"]] [regexp {still met} $out]
} -result {0 0 1}

test unmet-6 {a row with a corner missing is listed as undecided} -body {
    lassign [unmet unmet-figures-partial.csv unmet-ledger-empty.csv] code out err
    list $code [regexp {npvr row 2 [^\n]*: undecided \(no figure at fs\)} $out]
} -result {0 1}

# ---- the ledger --------------------------------------------------------------------------
test unmet-ledger-1 {a ledger row met now: exit 0} -body {
    lassign [unmet unmet-figures-met.csv unmet-ledger-rows12.csv] code out err
    list $code [regexp {every row of the ledger \(2\) is still met} $out] $err
} -result {0 1 {}}

test unmet-ledger-2 {a ledger row missed now: exit 1 with a line saying so} -body {
    lassign [unmet unmet-figures-missed-row2.csv unmet-ledger-row2.csv] code out err
    list $code [regexp {FAIL: npvr row 2 was met on 2026-12-17 \(run: tclsh clasp.tcl signoff npvr\) and is missed in this build} $out] \
        [lines1 $err] [regexp {rows once met are not met now: npvr row 2} $err]
} -result {1 1 1 1}

test unmet-ledger-3 {a ledger row with no figure in this build: exit 1} -body {
    lassign [unmet "" unmet-ledger-row2.csv] code out err
    list $code [regexp {FAIL: npvr row 2 [^\n]* not measured in this build} $out]
} -result {1 1}

test unmet-ledger-4 {a ledger row undecided (corner missing): exit 1} -body {
    lassign [unmet unmet-figures-partial.csv unmet-ledger-row2.csv] code out err
    list $code [regexp {FAIL: npvr row 2 [^\n]* undecided in this build} $out]
} -result {1 1}

test unmet-ledger-5 {a ledger row missed while another holds: exit 1 naming only the missed one} -body {
    lassign [unmet unmet-figures-missed-row1.csv unmet-ledger-rows12.csv] code out err
    list $code [regexp {FAIL: npvr row 1 } $out] [regexp {FAIL: npvr row 2 } $out]
} -result {1 1 0}

test unmet-ledger-6 {a garbled ledger: exit 1} -body {
    lassign [unmet unmet-figures-met.csv unmet-ledger-garbled.csv] code out err
    list $code [regexp {ledger cannot be read} $err]
} -result {1 1}

test unmet-ledger-7 {a stretch row in the ledger is garbled (stretch rows gate nothing): exit 1} -body {
    lassign [unmet unmet-figures-met.csv unmet-ledger-stretch.csv] code out err
    list $code [regexp {neither a binding row nor a signoff check} $err]
} -result {1 1}

test unmet-ledger-8 {a missing ledger file: exit 2} -body {
    lassign [unmet unmet-figures-met.csv no-such-ledger.csv] code out err
    list $code [lines1 $err]
} -result {2 1}

test unmet-ledger-9 {the committed ledger has the ledger header} -body {
    set f [open [file join $root ledger met-rows.csv]]; set l [gets $f]; close $f
    set l
} -result {rival,row,first_met_date,run}

# ---- garbled figures files: each fails, never read as empty --------------------------------
foreach {case why} {
    unmet-garbled-value.csv       {not a finite number}
    unmet-garbled-nan.csv         {not a finite number}
    unmet-garbled-unit.csv        {unit 'ppm/K'}
    unmet-garbled-verdict.csv     {disagrees with the specification}
    unmet-garbled-field.csv       {7 fields, expected 8}
    unmet-garbled-header-only.csv {no figures}
    unmet-garbled-empty.csv       {empty file}
    unmet-garbled-header.csv      {header is}
    unmet-garbled-blank-line.csv  {blank line}
    unmet-garbled-duplicate.csv   {second figure for row 2 at tt}
    unmet-garbled-date.csv        {not an ISO date}
    unmet-garbled-row.csv         {unknown row '9'}
} {
    test unmet-garbled-[file rootname $case] "figures file $case fails (exit 1), is never read as empty" -body {
        lassign [unmet $case unmet-ledger-empty.csv] code out err
        list $code [expr {[string first $why $err] >= 0}] [lines1 $err] \
            [regexp {npvr row 2 [^\n]*: figures file cannot be read} $out] [regexp {not measured in this build} [section $out "(a)"]]
    } -result {1 1 1 1 0}
}

# ---- stretch rows, listed misses, options ------------------------------------------------------
test unmet-stretch-1 {a stretch figure is printed and gates nothing} -body {
    lassign [unmet unmet-figures-stretch.csv unmet-ledger-empty.csv] code out err
    list $code [regexp {npvr row s5 PSRR at DC \(at least 10 dB\): 12.5 dB at tt, met} $out]
} -result {0 1}

test unmet-listed-1 {listed misses are printed in part (c)} -body {
    lassign [unmet "" unmet-ledger-empty.csv unmet-listed-one.txt] code out err
    list $code [section $out "(c)"]
} -result {0 {  example-test-1: the figure is out of reach in this case}}

test unmet-listed-2 {a listed miss without a reason: exit 1} -body {
    lassign [unmet "" unmet-ledger-empty.csv unmet-listed-garbled.txt] code out err
    list $code [regexp {needs a test name and a reason} $err]
} -result {1 1}

test unmet-listed-3 {the committed list of listed misses reads} -body {
    lassign [run [build ""] {unmet -ledger tests/cases/unmet-ledger-empty.csv}] code out err
    list $code [expr {[section $out "(c)"] ne ""}]
} -result {0 1}

test unmet-opt-1 {an unknown option: exit 2, one line} -body {
    lassign [run [build ""] {unmet -bogus 1}] code out err
    list $code [lines1 $err]
} -result {2 1}

test unmet-opt-2 {an extra argument: exit 2, one line} -body {
    lassign [run [build ""] {unmet npvr}] code out err
    list $code [lines1 $err]
} -result {2 1}

# ---- part (b) is read from the code ------------------------------------------------------------
test unmet-b-1 {part (b) names the commands, rivals' layouts, benches and items not built} -body {
    lassign [unmet "" unmet-ledger-empty.csv] code out err
    set b [section $out "(b)"]
    list $code [regexp {command compare: not built} $b] [regexp {layout of anvr: not built} $b] \
        [regexp {command mc: not built} $b] [regexp {release: trimmed second-ring variant} $b] \
        [regexp {fault: one guard-ring segment deleted} $b]
} -result {0 1 1 1 1 1}

# ---- rivals drawn whose layout is not built (anvr, npcvr) ---------------------------------------
test unmet-layout-1 {part (b): the layouts of anvr and npcvr are not built; no drawn rival is "not built"; npvr's layout is built} -body {
    lassign [unmet "" unmet-ledger-empty.csv] code out err
    set b [section $out "(b)"]
    list $code [regexp -line {^  layout of anvr: not built$} $b] [regexp -line {^  layout of npcvr: not built$} $b] \
        [regexp {rival (anvr|npvr|npcvr): not built} $b] [regexp {layout of npvr} $b]
} -result {0 1 1 0 0}

test unmet-layout-2 {part (a): each binding row of anvr and npcvr is printed as not built because the layout is not built, none dropped} -body {
    lassign [unmet "" unmet-ledger-empty.csv] code out err
    set a [section $out "(a)"]
    set got {}
    foreach rv {anvr npcvr} {
        set hits 0
        foreach id {1 2 3 4 5 6} {
            if {[regexp -line "^  $rv row $id \[^\n\]*: not built: (\[^\n\]*; )?the layout of $rv is not built yet \\(binding rows are judged post-layout\\); unmet( \\(\[^\n\]*\\))?$" $a]} { incr hits }
        }
        lappend got $rv $hits [llength [regexp -all -inline -line "^  $rv row " $a]]
    }
    list $code $got
} -result {0 {anvr 6 6 npcvr 6 6}}

test unmet-layout-4 {npvr's rows, its layout built, stay "not measured in this build" with no figures file} -body {
    lassign [unmet "" unmet-ledger-empty.csv] code out err
    set a [section $out "(a)"]
    list [regexp -line {^  npvr row 1 [^\n]*: not measured in this build; unmet \([^\n]*\)$} $a] [regexp {npvr row [0-9][^\n]*layout of} $a]
} -result {1 0}

test unmet-layout-5 {a ledger row of a rival whose layout is not built: exit 1, saying why} -body {
    lassign [unmet "" unmet-ledger-anvr-row2.csv] code out err
    list $code [regexp {FAIL: anvr row 2 was met on 2026-12-17 \(run: tclsh clasp.tcl signoff anvr\) and is not measured in this build \(not built: the layout of anvr is not built yet} $out] \
        [regexp {rows once met are not met now: anvr row 2} $err]
} -result {1 1 1}

test unmet-layout-6 {a stretch row of a rival whose layout is not built says so} -body {
    lassign [unmet "" unmet-ledger-empty.csv] code out err
    regexp -line {^  npcvr row s5 PSRR at DC [^\n]*: not built: [^\n]*the layout of npcvr is not built yet} $out
} -result 1

# copy: a copy of the driver (clasp.tcl, tcl/, tests/faults, ledger, the
# listed misses) in which the caller then changes what is built.
proc copy {} {
    set d [file join $::tmp copy[incr ::n]]
    file mkdir [file join $d tests]
    file copy [file join $::root clasp.tcl] [file join $::root tcl] [file join $::root ledger] \
        [file join $::root docs] [file join $::root xschem] $d
    file copy [file join $::root tests faults] [file join $::root tests listed-misses.txt] [file join $d tests]
    return $d
}
test unmet-b-2 {a planted-fault patch present in tests/faults/ takes its item off part (b)} -body {
    set d [copy]
    set empty [file join $::cases unmet-ledger-empty.csv]
    # the item is built when its patch is in tests/faults/ and a test names it
    file delete [file join $d tests faults npcvr-startup-cap-open.patch]
    lassign [run [build ""] [list unmet -ledger $empty] $d] c1 o1
    set f [open [file join $d tests faults npcvr-startup-cap-open.patch] w]; puts $f "test patch"; close $f
    set f [open [file join $d tests planted-name.test] w]; puts $f "# npcvr-startup-cap-open"; close $f
    lassign [run [build ""] [list unmet -ledger $empty] $d] c2 o2
    list $c1 [regexp {fault: start-up capacitor disconnected} $o1] $c2 [regexp {fault: start-up capacitor disconnected} $o2]
} -result {0 1 0 0}

test unmet-b-3 {a bench named by clasp::bench::names takes its bench off part (b) and its row becomes measurable} -body {
    set d [copy]
    set f [open [file join $d tcl bench.tcl] w]
    puts $f {namespace eval clasp::bench {}; proc clasp::bench::names {} { return {tempco psrr} }}
    close $f
    lassign [run [build ""] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]] $d] code out
    list $code [regexp {bench psrr} [section $out "(b)"]] [regexp {row 4 [^\n]*: not measured in this build} $out]
} -result {0 0 1}

test unmet-layout-3 {part (a): a row whose bench is not built either names both reasons (anvr row 3, in a copy whose bench.tcl builds tempco alone)} -body {
    set d [copy]
    set f [open [file join $d tcl bench.tcl] w]
    puts $f {namespace eval clasp::bench {}; proc clasp::bench::names {} { return {tempco} }}
    close $f
    lassign [run [build ""] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]] $d] code out
    regexp -line {^  anvr row 3 Line sensitivity [^\n]*: not built: no bench 'supply' measures it yet; the layout of anvr is not built yet} [section $out "(a)"]
} -result 1

# set_rivals: in a copy, sets the list of rivals named var in tcl/common.tcl
proc set_rivals {d var value} {
    set p [file join $d tcl common.tcl]
    set f [open $p]; set t [read $f]; close $f
    if {![regsub -line "^(\\s*variable $var\\s+)\\{\[^\}\]*\\}" $t "\\1{$value}" t]} { error "no variable $var in $p" }
    set f [open $p w]; puts -nonewline $f $t; close $f
}
test unmet-layout-7 {a layout added to the list takes "layout of anvr" off part (b) and its rows become measurable} -body {
    set d [copy]
    set_rivals $d rivals_layout {anvr npvr}
    lassign [run [build ""] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]] $d] code out
    list $code [regexp {layout of anvr} [section $out "(b)"]] [regexp {layout of npcvr: not built} [section $out "(b)"]] \
        [regexp -line {^  anvr row 2 [^\n]*: not measured in this build; unmet \([^\n]*\)$} $out]
} -result {0 0 1 1}

test unmet-layout-8 {a rival taken off the drawn list is "rival ...: not built" in part (b), and its rows are not listed} -body {
    set d [copy]
    set_rivals $d rivals_built {anvr npvr}
    lassign [run [build ""] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]] $d] code out
    list $code [regexp -line {^  rival npcvr: not built$} [section $out "(b)"]] [regexp {layout of npcvr} $out] \
        [regexp {npcvr row} [section $out "(a)"]] [regexp -line {^  layout of anvr: not built$} [section $out "(b)"]]
} -result {0 1 0 0 1}

test unmet-b-4 {a tcl/bench.tcl that cannot be read fails, never taken for no bench} -body {
    set d [copy]
    set f [open [file join $d tcl bench.tcl] w]; puts $f "this is not tcl \{"; close $f
    lassign [run [build ""] {unmet} $d] code out err
    list $code [regexp {bench.tcl could not be read} $err]
} -result {1 1}

# ---- the hand analysis against ngspice (size's crosscheck.csv) -----------------------
# sized: a build folder holding crosscheck file $case for npvr
proc sized {case} {
    set b [build ""]
    file mkdir [file join $b npvr size]
    file copy [file join $::cases $case] [file join $b npvr size crosscheck.csv]
    return $b
}
proc size_section {out} { section $out "hand analysis against ngspice" }
test unmet-size-1 {no size run in the build: each rival with a schematic says so} -body {
    lassign [run [build ""] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]]] code out
    set s [size_section $out]
    list $code [regexp -line {^  npvr: size not run in this build$} $s] [regexp -line {^  anvr: size not run in this build$} $s]
} -result {0 1 1}
test unmet-size-2 {every quantity within 20 %: one line saying so, with the run} -body {
    lassign [run [sized unmet-size-pass.csv] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]]] code out
    list $code [regexp -line {^  npvr: every quantity within 20 % \(run: tclsh clasp.tcl size npvr} [size_section $out]]
} -result {0 1}
test unmet-size-3 {the gain just past 20 % stands on the list with both figures and its run; the others do not} -body {
    lassign [run [sized unmet-size-gain-miss.csv] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]]] code out
    set s [size_section $out]
    list $code [regexp -line {^  npvr gain: hand 0.3759, ngspice 0.3132, difference 20.0 %: miss \(run: tclsh clasp.tcl size npvr} $s] \
        [regexp {npvr (ptat_slope|isup|vref):} $s]
} -result {0 1 0}
test unmet-size-4 {the gain just inside 20 % is not listed} -body {
    lassign [run [sized unmet-size-gain-inside.csv] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]]] code out
    list $code [regexp {npvr gain:} [size_section $out]]
} -result {0 0}
foreach {name case re} {
    verdict unmet-size-verdict-wrong.csv {disagrees with the 20 % limit}
    nan unmet-size-nan.csv {is not a finite number}
    missing unmet-size-missing-quantity.csv {no line for vref}
    unknown unmet-size-unknown-quantity.csv {unknown quantity 'vrefx'}
    diff unmet-size-diff-wrong.csv {is not that of the figures}
    header unmet-size-header-only.csv {no line for}
} {
    test unmet-size-garbled-$name "a size table that cannot be read ($name) fails the list, never reads as passed" -body {
        lassign [run [sized $case] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]]] code out err
        list $code [regexp -- $re $out] [regexp {size results of npvr cannot be read} $err] [regexp {npvr: every quantity} $out]
    } -result {1 1 1 0}
}

set failed $::tcltest::numTests(Failed)
file delete -force $tmp

# ---- row 5's "does not start" and the rows measured on a schematic -----------------------
test unmet-nostart-1 {a row 5 table with one corner that does not start: missed at that corner, the word printed as the worst figure, and a ledger holding row 5 makes the list exit 1} -body {
    lassign [unmet unmet-figures-row5-nostart.csv unmet-ledger-row5.csv] code out err
    list $code [regexp -line {^  npvr row 5 Start-up [^\n]*: missed at sf; best figure of this build does not start \(worst corner sf\)} $out] \
        [regexp {FAIL: npvr row 5 was met} $out]
} -result {1 1 1}
test unmet-nostart-2 {the same ledger with row 5 met at every corner (150 us): exit 0} -body {
    lassign [unmet unmet-figures-row5-met.csv unmet-ledger-row5.csv] code out err
    list $code [regexp {npvr row 5 } [section $out "(a)"]]
} -result {0 0}
foreach {name case} {row3 unmet-garbled-nostart-row3.csv pass unmet-garbled-nostart-pass.csv} {
    test unmet-nostart-garbled-$name "\"does not start\" where it cannot stand ($case): the figures cannot be read, exit 1" -body {
        lassign [unmet $case unmet-ledger-empty.csv] code out err
        list $code [regexp {figures file cannot be read} $out]
    } -result {1 1}
}
# schematic_build: a build folder with rows.csv of anvr's supply bench
proc schematic_build {case} {
    set b [build ""]
    set d [file join $b anvr bench supply schematic]
    file mkdir $d
    file copy [file join $::cases $case] [file join $d rows.csv]
    return $b
}
test unmet-schematic-1 {a rival without a layout: its row carries the schematic figure of this build beside the reason} -body {
    lassign [run [schematic_build unmet-schematic-anvr-row3.csv] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]]] code out err
    list $code [regexp -line {^  anvr row 3 Line sensitivity [^\n]*: not built: the layout of anvr is not built yet [^\n]*; schematic level in this build: 1\.9 %/V \(worst corner tt\), met, run: tclsh clasp.tcl bench anvr supply} $out]
} -result {0 1}
test unmet-schematic-garbled {a schematic rows file that cannot be read fails the list, never reads as empty} -body {
    lassign [run [schematic_build unmet-schematic-garbled.csv] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]]] code out err
    list $code [regexp {schematic bench figures of anvr cannot be read} "$out$err"]
} -result {1 1}


# ---- design attempts (docs/<rival>-attempts.md) ------------------------------------------
# attempts_run: in a copy, docs/npvr-attempts.md is the case (or removed when
# case is ""), anvr's and npcvr's a minimal valid record; unmet with no
# figures.  Returns {exit stdout stderr}.
proc attempts_run {case} {
    set d [copy]
    foreach rv {anvr npcvr} {
        file copy -force [file join $::cases attempts-minimal.md] [file join $d docs $rv-attempts.md]
    }
    set p [file join $d docs npvr-attempts.md]
    file delete -force $p
    if {$case ne ""} { file copy [file join $::cases $case] $p }
    run [build ""] [list unmet -ledger [file join $::cases unmet-ledger-empty.csv]] $d
}
proc row_line {out rv id} {
    foreach l [split $out \n] { if {[string match "  $rv row $id *" $l]} { return $l } }
    return ""
}
test unmet-attempts-out {a row that three recorded attempts missed, with its analysis: printed as out of reach with its best figure (the least of 50, 20 and 12 %/V) and the doc's section} -body {
    lassign [attempts_run attempts-three-out.md] code out err
    set l [row_line $out npvr 3]
    list $code [string match {*; out of reach by analysis and three recorded attempts: best figure 12 %/V (attempt 3, ff)*} $l] \
        [string match {*docs/npvr-attempts.md, section "Why row 3 is out of reach"} $l]
} -result {0 1 1}
test unmet-attempts-out-reversed {the same with the attempts' figures in the other order: the best figure is still the least (12 %/V, now attempt 1)} -body {
    lassign [attempts_run attempts-three-out-reversed.md] code out err
    string match {*out of reach by analysis and three recorded attempts: best figure 12 %/V (attempt 1, ff)*} [row_line $out npvr 3]
} -result 1
test unmet-attempts-out-min-sense {a row judged "at least" (row 4): the best figure is the greatest of 15, 18 and 12 dB} -body {
    lassign [attempts_run attempts-row4-out.md] code out err
    string match {*out of reach by analysis and three recorded attempts: best figure 18 dB (attempt 2, tt)*} [row_line $out npvr 4]
} -result 1
test unmet-attempts-partial {a row missed by two of three attempts stays plain unmet} -body {
    lassign [attempts_run attempts-three-out.md] code out err
    set l [row_line $out npvr 2]
    list [string match {*; unmet (2 of 3 recorded attempts missed it at schematic level)} $l] [string match {*out of reach*} $l]
} -result {1 0}
foreach {name case why} {
    two attempts-two.md "two attempts"
    no-analysis attempts-three-no-analysis.md "three attempts without the analysis section"
    one-meets attempts-three-one-meets.md "three attempts of which one meets the row"
} {
    test unmet-attempts-plain-$name "row 3 with $why: plain unmet, never out of reach" -body {
        lassign [attempts_run $case] code out err
        set l [row_line $out npvr 3]
        list $code [string match {*; unmet (*} $l] [string match {*out of reach*} $l]
    } -result {0 1 0}
}
foreach g {status unit row-missing heading order schematic header least nostart-row3} {
    test unmet-attempts-garbled-$g "an attempts doc garbled ($g) fails the list (exit 1), never empties it" -body {
        lassign [attempts_run attempts-garbled-$g.md] code out err
        list $code [regexp {design attempts of npvr cannot be read} "$out$err"] [expr {[row_line $out npvr 3] ne ""}]
    } -result {1 1 1}
}
test unmet-attempts-missing {a drawn rival without an attempts doc fails the list} -body {
    lassign [attempts_run ""] code out err
    list $code [regexp {design attempts of npvr cannot be read: missing file} "$out$err"]
} -result {1 1}


# ---- signoff checks: the latest run's steps, and the ledger's checks ------------------------
# steps_build: a build holding figures file fig and steps file steps for
# npvr in signoff/ (or in signoff.failed/ when failed is 1).
proc steps_build {fig steps {failed 0}} {
    set b [build $fig]
    set sub [expr {$failed ? "signoff.failed" : "signoff"}]
    file mkdir [file join $b npvr $sub]
    file copy -force [file join $::cases $steps] [file join $b npvr $sub steps.csv]
    return $b
}
proc steps_unmet {b ledger} {
    run $b [list unmet -ledger [file join $::cases $ledger] -listed [file join $::cases unmet-listed-none.txt]]
}
test unmet-checks-clean {every check of the latest signoff passed: the ledger's checks (gds, drc, drc-klayout, extraction, lvs, bench) hold, exit 0} -body {
    lassign [steps_unmet [steps_build unmet-figures-met.csv unmet-steps-clean.csv] unmet-ledger-checks.csv] code out err
    list $code [regexp {FAIL} $out] [regexp {every row of the ledger \(6\) is still met} $out]
} -result {0 0 1}
test unmet-checks-drc-fail {the latest signoff's DRC failed: the ledger's drc check fails the list with the step's detail, and no row of npvr is judged} -body {
    lassign [steps_unmet [steps_build unmet-figures-met.csv unmet-steps-drc-fail.csv] unmet-ledger-checks.csv] code out err
    list $code [regexp -line {^  FAIL: npvr signoff check drc was clean on 2026-12-17 \(run: [^)]*\) and is not in this build: drc fail: Magic's count 1; 8 error boxes over 1 rule$} $out] \
        [regexp -line {^  npvr row 1 [^\n]*: not judged in this build: the latest signoff's layout checks did not pass: drc fail} $out] \
        [regexp {FAIL: npvr signoff check lvs} $out]
} -result {1 1 1 0}
test unmet-checks-drc-fail-rows-ledger {the same with a ledger of rows 1 and 2: the rows once met fail as not judged} -body {
    lassign [steps_unmet [steps_build unmet-figures-met.csv unmet-steps-drc-fail.csv] unmet-ledger-rows12.csv] code out err
    list $code [regexp {FAIL: npvr row 1 was met on [^\n]* and is not judged in this build} $out]
} -result {1 1}
test unmet-checks-stopped {a latest signoff that stopped (signoff.failed, extraction error) fails the extraction and lvs checks of the ledger} -body {
    lassign [steps_unmet [steps_build "" unmet-steps-extraction-error.csv 1] unmet-ledger-checks.csv] code out err
    list $code [regexp {FAIL: npvr signoff check extraction was clean[^\n]*extraction error: Magic warns} $out] \
        [regexp {FAIL: npvr signoff check lvs was clean} $out] [regexp {FAIL: npvr signoff check drc} $out]
} -result {1 1 1 0}
test unmet-checks-missing-step {a latest signoff without its KLayout DRC step fails the ledger's drc-klayout check} -body {
    lassign [steps_unmet [steps_build unmet-figures-met.csv unmet-steps-no-klayout.csv] unmet-ledger-checks.csv] code out err
    list $code [regexp {FAIL: npvr signoff check drc-klayout was clean[^\n]*has no step drc-klayout} $out]
} -result {1 1}
test unmet-checks-no-signoff {no signoff in the build: the ledger's checks fail} -body {
    lassign [steps_unmet [build ""] unmet-ledger-checks.csv] code out err
    list $code [regexp {FAIL: npvr signoff check drc was clean[^\n]*no signoff in this build} $out]
} -result {1 1}
test unmet-checks-garbled-steps {a steps file that does not read fails the list, never reads as clean} -body {
    lassign [steps_unmet [steps_build unmet-figures-met.csv unmet-steps-garbled.csv] unmet-ledger-empty.csv] code out err
    list $code [regexp {signoff steps of npvr cannot be read} "$out$err"]
} -result {1 1}
test unmet-checks-unknown-ledger-entry {a ledger entry that is neither a binding row nor a signoff check: the ledger cannot be read, exit 1} -body {
    lassign [steps_unmet [steps_build unmet-figures-met.csv unmet-steps-clean.csv] unmet-ledger-check-unknown.csv] code out err
    list $code [regexp {ledger cannot be read:[^\n]*neither a binding row nor a signoff check} $out]
} -result {1 1}

test unmet-checks-with-listed-misses {a ledger row not judged, with listed misses printed before the ledger: the FAIL line names the reason (no internal error)} -body {
    set b [steps_build unmet-figures-met.csv unmet-steps-drc-fail.csv]
    lassign [run $b [list unmet -ledger [file join $::cases unmet-ledger-rows12.csv] -listed [file join $::cases unmet-listed-one.txt]]] code out err
    list $code [regexp {internal error} $err] [regexp {FAIL: npvr row 1 was met on [^\n]* and is not judged in this build \(the latest signoff's layout checks did not pass: drc fail} $out]
} -result {1 0 1}

cleanupTests
exit [expr {$failed > 0}]
