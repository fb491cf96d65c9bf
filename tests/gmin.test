# The simulator's gmin must not carry a judged figure.  Every ngspice deck of
# CLASP sets its options through clasp::model_lines (tcl/common.tcl), gmin
# among them (clasp::sim_options).  This file runs the tempco bench
# (clasp::bench::tempco, five corners) once as the product writes it, then
# copies the run folders, sets gmin tenfold smaller in the .option line of
# each corner's corner.spice, re-runs ngspice there and reads the figures with
# clasp::bench::corner_figures.  It fails when any judged figure (box TC at
# 1.2 V, greatest supply current at 1.8 V, VREF at 27 C) at any corner moves
# by more than 1 % of its figure at the product's gmin (the limit of issue 5,
# section "Repair first").  No switch is added to the product: the smaller
# gmin is written into the copies only.
#
# Two cells: the npvr schematic as it stands (netlisted from xschem/npvr.sch)
# and tests/cases/npvr-thesis-form.spice (npvr as landed on 2026-12-17, whose
# branch currents at 1.2 V and -40 C are a few picoamperes), so that the
# check keeps a cell it must catch after npvr is redesigned.  The planted bug
# tests/faults/gmin-default.patch (gmin back to ngspice's default, 1e-12 S)
# must make the thesis-form check fail (tests/gates.test, gates-gmin-default).
#
# Then the start-up bench on the npvr schematic, the same way: start-up time
# or "does not start", VREF at the end, final VREF and operating current
# within 1 %, the equilibrium verdict unchanged.
#
# Also: a corner.spice without its .option line, with its gmin unparsed,
# missing or given twice is refused by the helper, never passed; the 1 %
# gate has cases just past and just inside its limit on each side for each
# judged figure; a figure missing from either run is refused.
#
#   tclsh tests/gmin.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build gmin]
source [file join $root tcl common.tcl]
source [file join $root tcl bench.tcl]

# The judged figures of the tempco bench (keys of clasp::bench::corner_figures)
# and the limit on their move at a tenfold smaller gmin, a fraction of the
# figure at the product's gmin.
set judged {tc_ppm isup_max vref_27}
set move_limit 0.01

# ---- helpers -------------------------------------------------------------------
# option_gmin: the gmin that a corner.spice sets.  The file must hold exactly
# one .option line, every word after ".option" must read name=value, and
# gmin must be among them once, a finite positive number.  Anything else is
# an error: the helper never returns a value it did not read.
proc option_gmin {path} {
    if {![file exists $path]} { error "$path: missing" }
    set text [testlib::slurp $path]
    set lines [regexp -all -inline -line -nocase {^\s*\.options?\M.*$} $text]
    if {[llength $lines] == 0} { error "$path: no .option line" }
    if {[llength $lines] > 1} { error "$path: [llength $lines] .option lines" }
    set words [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]
    set found {}
    foreach w $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $w -> k v]} { error "$path: unparsed option '$w'" }
        if {[string tolower $k] eq "gmin"} { lappend found $v }
    }
    if {[llength $found] == 0} { error "$path: the .option line sets no gmin" }
    if {[llength $found] > 1} { error "$path: gmin set [llength $found] times" }
    set g [lindex $found 0]
    if {![string is double -strict $g] || [string match -nocase *n* $g] || $g <= 0} {
        error "$path: gmin '$g' is not a positive number"
    }
    return $g
}

# set_gmin: writes gmin=value in place of the gmin that option_gmin reads
# (which it must read first); returns the gmin it replaced.
proc set_gmin {path value} {
    set old [option_gmin $path]
    set text [testlib::slurp $path]
    set n [regsub -line -nocase {^(\s*\.options?\M.*\s)gmin=\S+} $text "\\1gmin=$value" new]
    if {$n != 1} { error "$path: gmin not replaced" }
    testlib::write $path $new
    if {[option_gmin $path] != $value} { error "$path: gmin reads [option_gmin $path] after writing $value" }
    return $old
}

# product_gmin: the gmin of clasp::sim_options, a positive number.
proc product_gmin {} {
    if {![dict exists $clasp::sim_options gmin]} { error "clasp::sim_options sets no gmin" }
    set g [dict get $clasp::sim_options gmin]
    if {![string is double -strict $g] || $g <= 0} { error "clasp::sim_options gmin '$g' is not a positive number" }
    return $g
}

# rerun_at: a copy of the bench run folder src in dst, in which every corner's
# corner.spice is set to gmin g (after checking that it held the gmin the
# product run was made at) and ngspice re-run, at most 5 at once; the old
# output of each corner is deleted first, so that no figure read after the
# re-run can come from the first run.  Returns dict corner -> figures.
proc rerun_at {src dst corners g was sweep} {
    file delete -force $dst
    file copy $src $dst
    set ngspice [clasp::need_tool ngspice]
    set jobs {}
    foreach c $corners {
        set d [file join $dst $c]
        if {![file exists [file join $d .spiceinit]]} { error "corner $c: the copy has no .spiceinit" }
        set old [set_gmin [file join $d corner.spice] $g]
        if {$old != $was} { error "corner $c: the product run was made at gmin $old, not $was" }
        file delete -force {*}[glob -nocomplain -directory $d ngspice.log tempco_*.txt]
        lappend jobs $c [list $ngspice -b tb_tempco.spice] $d
    }
    set codes [clasp::bench::run_parallel $jobs]
    set figs [dict create]
    foreach c $corners {
        dict set figs $c [clasp::bench::corner_figures [file join $dst $c] [dict get $codes $c] $sweep]
    }
    return $figs
}

# moves: each judged figure that moves by more than the limit between figs a
# (product gmin) and figs b (tenfold smaller), as "corner figure a -> b
# (percent)".  Every corner of a must be in b and every judged figure in
# both, each a finite number, a's not zero: a missing or unparsed figure is
# an error, never "no move".
proc moves {a b} {
    global judged move_limit
    if {[dict size $a] == 0} { error "no corners in the figures at the product's gmin" }
    set out {}
    dict for {c fa} $a {
        if {![dict exists $b $c]} { error "corner $c: no figures at the smaller gmin" }
        foreach k $judged {
            foreach {run f} [list "product gmin" $fa "smaller gmin" [dict get $b $c]] {
                if {![dict exists $f $k]} { error "corner $c: no $k at $run" }
                set v [dict get $f $k]
                if {![string is double -strict $v] || [string match -nocase *n* $v]} {
                    error "corner $c: $k at $run is '$v'"
                }
            }
            set va [dict get $fa $k]
            set vb [dict get $b $c $k]
            if {$va == 0} { error "corner $c: $k is 0 at the product's gmin" }
            set m [expr {abs($vb - $va) / abs($va)}]
            if {$m > $move_limit} {
                lappend out [format "%s %s %.6g -> %.6g (%.2f %%)" $c $k $va $vb [expr {100 * $m}]]
            }
        }
    }
    return $out
}

# largest_move: the greatest move over corners and judged figures, as
# "percent corner figure".
proc largest_move {a b} {
    global judged
    set best {-1 "" ""}
    dict for {c fa} $a {
        foreach k $judged {
            set m [expr {abs([dict get $b $c $k] - [dict get $fa $k]) / abs([dict get $fa $k])}]
            if {$m > [lindex $best 0]} { set best [list $m $c $k] }
        }
    }
    lassign $best m c k
    return [format "%.3f %% (%s, %s)" [expr {100 * $m}] $c $k]
}

# check_cell: the tempco bench on DUT netlist dut in folder $build/name at
# the product's gmin, then the re-run at a tenfold smaller gmin.  Returns a
# dict: error (empty when both ran), product (figures), smaller (figures),
# dir, dir10.  A run that could not complete is recorded, and the tests on
# this cell then fail.
proc check_cell {name dut} {
    global build
    set corners [clasp::corners_all]
    set sweep [clasp::bench::sweep 5 up]
    set dir [file join $build $name]
    set dir10 [file join $build $name-gmin10]
    set out [dict create error "" product {} smaller {} dir $dir dir10 $dir10 gmin "" gmin10 ""]
    if {[catch {
        set g [product_gmin]
        set g10 [format %.6g [expr {$g / 10.0}]]
        dict set out gmin $g
        dict set out gmin10 $g10
        file delete -force $dir
        file mkdir $dir
        set res [clasp::bench::tempco npvr $corners $dut $dir $sweep "tests/gmin.test $name"]
        dict set out product [dict get $res figures]
        dict set out smaller [rerun_at $dir $dir10 $corners $g10 $g $sweep]
    } msg]} {
        dict set out error [lindex [split $msg \n] 0]
    }
    return $out
}

proc report {name cell} {
    if {[dict get $cell error] ne ""} { puts "gmin check, $name: could not run: [dict get $cell error]"; return }
    puts "gmin check, $name: gmin [dict get $cell gmin] S against [dict get $cell gmin10] S; largest move [largest_move [dict get $cell product] [dict get $cell smaller]]"
    dict for {c f} [dict get $cell product] {
        set f10 [dict get $cell smaller $c]
        puts [format "  %-3s TC %8.3f -> %8.3f ppm/C   I %8.4g -> %8.4g A   VREF %.5f -> %.5f V" $c \
            [dict get $f tc_ppm] [dict get $f10 tc_ppm] [dict get $f isup_max] [dict get $f10 isup_max] \
            [dict get $f vref_27] [dict get $f10 vref_27]]
    }
}

# ---- the two cells -------------------------------------------------------------------
set cells [dict create]
if {[catch {
    clasp::xschem_netlist [file join $root xschem npvr.sch] [file join $build netlist] npvr.spice sim
} schem_dut]} {
    dict set cells schematic [dict create error "xschem: [lindex [split $schem_dut \n] 0]"]
} else {
    dict set cells schematic [check_cell schematic $schem_dut]
}
dict set cells thesis-form [check_cell thesis-form [file join $root tests cases npvr-thesis-form.spice]]
dict for {name cell} $cells { report $name $cell }

dict for {name cell} $cells {
    test gmin-$name-runs "$name: the bench ran at the product's gmin and at a tenfold smaller gmin, five corners each" -body {
        list [dict get $cell error] [lsort [dict keys [dict get $cell product]]] [lsort [dict keys [dict get $cell smaller]]]
    } -result [list {} [lsort [clasp::corners_all]] [lsort [clasp::corners_all]]]

    test gmin-$name-decks "$name: each corner deck of the first run sets the product's options; each of the re-run, gmin tenfold smaller" -body {
        set bad {}
        set opts {}
        dict for {k v} $clasp::sim_options { lappend opts $k=$v }
        foreach c [clasp::corners_all] {
            set p [file join [dict get $cell dir] $c corner.spice]
            set p10 [file join [dict get $cell dir10] $c corner.spice]
            if {[catch {
                if {![regexp -line -- "^\\.option [join $opts { }]\$" [testlib::slurp $p]]} { lappend bad "$c: not the product's options" }
                if {[option_gmin $p] != [product_gmin]} { lappend bad "$c: gmin [option_gmin $p]" }
                if {abs([option_gmin $p10] / [product_gmin] - 0.1) > 1e-9} { lappend bad "$c: re-run at gmin [option_gmin $p10]" }
            } msg]} { lappend bad "$c: $msg" }
        }
        set bad
    } -result {}

    test gmin-$name-moves "$name: no judged figure moves by more than 1 % at a tenfold smaller gmin" -body {
        if {[dict get $cell error] ne ""} { error "the runs did not complete: [dict get $cell error]" }
        moves [dict get $cell product] [dict get $cell smaller]
    } -result {}
}

# ---- the start-up bench at a tenfold smaller gmin ----------------------------------------
# The start-up figures of the npvr thesis form rested on picoamperes at
# -40 C (0.8 to 2.4 pA of operating current at 1.0 V, 2026-12-17); the bench
# is run here on the npvr schematic.  The bench is
# run once as the product writes it (five corners, -40 and 125 C), its run
# folders copied with gmin tenfold smaller, ngspice re-run there, and each
# run read again with clasp::bench::startup::run_figures.  Each figure the
# bench judges or prints must hold: row 5's figure (a time, or the same
# word: "does not start", "does not regulate") and the settling time, VREF
# at the end of the transient, the final VREF and the operating current
# within 1 %, and the equilibrium verdict the same.
proc startup_moves {dir dir10 res g10 g} {
    global move_limit
    set params [dict get $res params]
    set zero [dict get $res zero]
    set vecs [dict get $res vectors]
    file delete -force $dir10
    file copy $dir $dir10
    set ngspice [clasp::need_tool ngspice]
    set jobs {}
    set names {}
    foreach c [dict get $res corners] {
        foreach t [dict get $params temps] {
            set j [clasp::bench::startup::job $c $t]
            set d [file join $dir10 $j]
            set old [set_gmin [file join $d corner.spice] $g10]
            if {$old != $g} { error "$j: the product run was made at gmin $old, not $g" }
            file delete -force {*}[glob -nocomplain -directory $d ngspice.log *.txt]
            lappend jobs $j [list $ngspice -b tb_startup.spice] $d
            lappend names $j $c $t
        }
    }
    set codes [clasp::bench::run_parallel $jobs]
    set out {}
    foreach {j c t} $names {
        set a [dict get $res figures $c temps $t]
        set b [clasp::bench::startup::run_figures [file join $dir10 $j] [dict get $codes $j] $params $zero $j $vecs]
        if {[dict get $a equilibrium] ne [dict get $b equilibrium]} { lappend out "$j equilibrium [dict get $a equilibrium] -> [dict get $b equilibrium]" }
        foreach k {time settle vref_end vref_final i_op} {
            set va [dict get $a $k]; set vb [dict get $b $k]
            if {![string is double -strict $va] || ![string is double -strict $vb]} {
                if {$va ne $vb} { lappend out "$j $k $va -> $vb" }
                continue
            }
            if {$va == 0} { error "$j: $k is 0 at the product's gmin" }
            if {abs($vb - $va) / abs($va) > $move_limit} { lappend out [format "%s %s %.6g -> %.6g" $j $k $va $vb] }
        }
    }
    return $out
}
set sres ""
set serr ""
if {[catch {
    set g [product_gmin]
    set g10 [format %.6g [expr {$g / 10.0}]]
    set sdir [file join $build startup]
    file delete -force $sdir
    file mkdir $sdir
    set sparams [clasp::bench::params startup [dict create tmax 0.5e-6]]
    set sres [clasp::bench::run_bench startup npvr npvr $schem_dut [clasp::corners_all] $sdir $sparams "tests/gmin.test startup"]
    set smoves [startup_moves $sdir [file join $build startup-gmin10] $sres $g10 $g]
} msg]} { set serr [lindex [split $msg \n] 0] }
test gmin-startup-runs {the start-up bench on the npvr schematic ran at the product's gmin and at a tenfold smaller gmin, five corners at -40 and 125 C} -body {
    list $serr [expr {$sres eq "" ? 0 : [dict size [dict get $sres figures]]}]
} -result {{} 5}
test gmin-startup-moves {npvr schematic: no start-up figure moves by more than 1 % (and no verdict changes) at a tenfold smaller gmin} -body {
    if {$serr ne ""} { error "the runs did not complete: $serr" }
    set smoves
} -result {}

# ---- the helper refuses garbled or removed input -------------------------------------------
set good [file join $build thesis-form tt corner.spice]
proc damaged_option {how} {
    global build good
    set p [file join $build damaged $how corner.spice]
    file mkdir [file dirname $p]
    file copy -force $good $p
    set t [testlib::slurp $p]
    switch -- $how {
        nooption  { testlib::write $p [regsub -all -line {^\.option.*$} $t {}] }
        nogmin    { testlib::edit $p {gmin=} {xgmin=} }
        unparsed  { testlib::edit $p {gmin=} {gmin = } }
        badvalue  { regexp {gmin=(\S+)} $t -> g; testlib::edit $p "gmin=$g" {gmin=1e-1S} }
        zero      { regexp {gmin=(\S+)} $t -> g; testlib::edit $p "gmin=$g" {gmin=0} }
        twice     { testlib::write $p "$t.option gmin=1e-15\n" }
        removed   { file delete $p }
    }
    return $p
}
test gmin-helper-intact {the undamaged corner.spice reads the product's gmin} -body {
    expr {[option_gmin [damaged_option none]] == [product_gmin]}
} -result 1
foreach how {nooption nogmin unparsed badvalue zero twice removed} {
    test gmin-helper-$how "a corner.spice damaged ($how) is refused, never read" -body {
        list [catch {option_gmin [damaged_option $how]}] [catch {set_gmin [damaged_option $how] 1e-16}]
    } -result {1 1}
}
test gmin-helper-nooption-no-rerun {a corner.spice without its .option line stops the re-run before ngspice runs} -body {
    set src [file join $build damaged-run]
    file delete -force $src
    file mkdir $src
    file copy [file join $build thesis-form tt] [file join $src tt]
    testlib::write [file join $src tt corner.spice] [regsub -all -line {^\.option.*$} [testlib::slurp $good] {}]
    list [catch {rerun_at $src [file join $build damaged-run10] tt 1e-16 [product_gmin] [clasp::bench::sweep 5 up]} msg] \
        [string match "*no .option line*" $msg] \
        [expr {[testlib::slurp [file join $build damaged-run10 tt ngspice.log]] eq [testlib::slurp [file join $src tt ngspice.log]]}]
} -result {1 1 1}
test gmin-helper-wrong-product-gmin {a copy whose decks were not made at the product's gmin is refused} -body {
    set src [file join $build damaged-run2]
    file delete -force $src
    file mkdir $src
    file copy [file join $build thesis-form tt] [file join $src tt]
    set_gmin [file join $src tt corner.spice] [format %.6g [expr {[product_gmin] * 1000}]]
    list [catch {rerun_at $src [file join $build damaged-run2b] tt 1e-16 [product_gmin] [clasp::bench::sweep 5 up]} msg] \
        [string match "*not [product_gmin]*" $msg]
} -result {1 1}

# ---- the 1 % gate: just past and just inside, each side, each figure -----------------------------
set base [dict create tt [dict create tc_ppm 100.0 isup_max 5e-7 vref_27 0.25] \
                      ff [dict create tc_ppm 40.0 isup_max 6e-7 vref_27 0.24]]
foreach k $judged {
    foreach {case factor expect} {past-up 1.0101 1 past-down 0.9899 1 inside-up 1.0099 0 inside-down 0.9901 0} {
        test gmin-gate-$k-$case "the 1 % gate on $k, $case: [expr {$expect ? {fails} : {passes}}]" -body {
            set b $base
            dict set b ff $k [expr {[dict get $base ff $k] * $factor}]
            set m [moves $base $b]
            list [llength $m] [expr {$expect ? [string match "ff $k *" [lindex $m 0]] : 1}]
        } -result [list $expect 1]
    }
}
test gmin-gate-missing-corner {a corner missing at the smaller gmin is refused} -body {
    catch {moves $base [dict remove $base ff]}
} -result 1
test gmin-gate-missing-figure {a judged figure missing at the smaller gmin is refused} -body {
    set b $base
    dict unset b tt isup_max
    catch {moves $base $b}
} -result 1
test gmin-gate-unparsed-figure {an unparsed figure is refused} -body {
    set b $base
    dict set b tt vref_27 nan
    catch {moves $base $b}
} -result 1
test gmin-gate-empty {no figures at the product's gmin is refused, never "no move"} -body {
    catch {moves {} $base}
} -result 1

cleanupTests
