# Holds the specification as data (tcl/spec.tcl) against the CLASP study
# brief, read at run time from the shared reference folder beside the
# repository (section "binding and stretch rows of the specification", the
# example command lines and the description of the start-up bench).  The
# brief's text is not copied into the repository: this file parses it.
#
#   tclsh tests/spec.test        (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(CLASP_BUILD) [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    clasp-test-spec-[pid]-[clock clicks]]
file mkdir $::env(CLASP_BUILD)
source [file join $root tcl common.tcl]
source [file join $root tcl spec.tcl]

# The brief: env CLASP_BRIEF, else shared/references beside the repository,
# else beside the repository this clone was made from (a local clone's
# origin), where the reference documents sit by command.
proc brief_path {} {
    if {[info exists ::env(CLASP_BRIEF)] && $::env(CLASP_BRIEF) ne ""} { return $::env(CLASP_BRIEF) }
    set beside [file normalize [file join $::root .. shared references study-brief.md]]
    if {[file readable $beside]} { return $beside }
    if {![catch {exec git -C $::root remote get-url origin 2>/dev/null} origin]
        && [file isdirectory $origin]} {
        set p [file normalize [file join $origin .. shared references study-brief.md]]
        if {[file readable $p]} { return $p }
    }
    return $beside
}
proc brief_text {} {
    set p [brief_path]
    if {![file readable $p]} { error "the study brief is missing: $p (the test reads it at run time)" }
    set f [open $p r]
    fconfigure $f -encoding utf-8
    set t [read $f]
    close $f
    return $t
}

# ---- parser of the brief ------------------------------------------------
# (the degree and squared signs are written as \u escapes so that this file
# reads the same under any system encoding; the brief is read as UTF-8)
# unit words of the brief -> {factor base-unit}
set units [dict create uA {1e-6 A} nA {1e-9 A} "ppm/\u00b0C" {1 ppm/degC} %/V {1 %/V} \
    dB {1 dB} us {1e-6 s} ms {1e-3 s} "mm\u00b2" {1 mm2} % {1 %} V {1 V}]

# parse_line: the figures a row's line of the brief states.  Every field is
# returned; a field the line does not state is "".
proc parse_line {line} {
    set d [dict create limit "" unit "" sense "" supply "" temps "" temp_kind "" \
        freq "" load "" settle ""]
    if {[regexp {(at most|at least) ([0-9.]+) ?(\S*?)\.$} $line -> s n u]} {
        if {![dict exists $::units $u]} { error "unparsed unit '$u' in: $line" }
        lassign [dict get $::units $u] k base
        dict set d limit [expr {$n * $k}]
        dict set d unit $base
        dict set d sense [expr {$s eq "at most" ? "max" : "min"}]
    } elseif {[regexp {of final by ([0-9.]+) (\w+)\M} $line -> n u]} {
        # settled "by" a time: the start-up time is at most that time
        if {![dict exists $::units $u]} { error "unparsed unit '$u' in: $line" }
        lassign [dict get $::units $u] k base
        dict set d limit [expr {$n * $k}]; dict set d unit $base; dict set d sense max
    } elseif {[regexp {^Every Monte Carlo sample starts\.$} $line]} {
        # every sample: the share of samples that start is at least 100 %
        dict set d limit 100; dict set d unit %; dict set d sense min
    } elseif {[regexp {^Operation at ([0-9.]+) V\.$} $line -> v]} {
        # operation at v: the lowest operating supply is at most v
        dict set d limit $v; dict set d unit V; dict set d sense max
    } else {
        error "unparsed specification line: $line"
    }
    if {[regexp {from ([0-9.]+) to ([0-9.]+) V\M} $line -> a b]} {
        dict set d supply [list $a $b]
    } elseif {[regexp {at ([0-9.]+) V\M} $line -> a]} {
        dict set d supply $a
    }
    if {[regexp {from (-?[0-9.]+) to (-?[0-9.]+) \u00b0C} $line -> a b]} {
        dict set d temps [list $a $b]; dict set d temp_kind range
    } elseif {[regexp {at (-?[0-9.]+) and (-?[0-9.]+) \u00b0C} $line -> a b]} {
        dict set d temps [list $a $b]; dict set d temp_kind points
    } elseif {[regexp {at (-?[0-9.]+) \u00b0C} $line -> a]} {
        dict set d temps [list $a]; dict set d temp_kind points
    }
    if {[regexp {at ([0-9.]+) (MHz|kHz|Hz)\M} $line -> f u]} {
        dict set d freq [expr {$f * [dict get {Hz 1 kHz 1e3 MHz 1e6} $u]}]
    } elseif {[regexp {at DC\M} $line]} {
        dict set d freq 0
    }
    if {[regexp {with ([0-9.]+) (fF|pF|nF) load} $line -> c u]} {
        dict set d load [expr {$c * [dict get {fF 1e-15 pF 1e-12 nF 1e-9} $u]}]
    }
    if {[regexp {within ([0-9.]+)% of final} $line -> p]} {
        dict set d settle [expr {$p / 100.0}]
    }
    return $d
}

# parse_brief: dict with
#   corners   the corner list of the example bench command
#   binding   dict id -> {title-line fields...}; stretch likewise (s1..)
#   ramp      s, the start-up bench's supply ramp
proc parse_brief {text} {
    set lines [split $text \n]
    set corners ""
    foreach l $lines {
        if {[regexp {clasp\.tcl bench \S+ \S+ .*-corners \{([^\}]*)\}} $l -> c]} { set corners $c }
    }
    if {$corners eq ""} { error "no -corners example found in the brief" }
    if {![regexp {(\d+) us supply ramp} $text -> ramp]} { error "no start-up supply ramp found in the brief" }
    set out [dict create corners $corners ramp [expr {$ramp * 1e-6}] binding {} stretch {} bheader ""]
    set mode ""
    set n 0
    foreach l $lines {
        set l [string trim $l]
        if {[regexp {^Binding rows \((.*)\):$} $l -> h]} { set mode binding; dict set out bheader $h; continue }
        if {[regexp {^Stretch rows \((.*)\):$} $l -> h]} { set mode stretch; set n 0; continue }
        if {$l eq ""} { if {$mode ne "" && $n > 0} { set mode "" }; continue }
        if {$mode eq "binding"} {
            if {![regexp {^(\d+)\. (.*)$} $l -> id body]} { error "unparsed binding row: $l" }
            incr n
            if {$id != $n} { error "binding rows out of order at: $l" }
            dict set out binding $id [dict merge [parse_line $body] [list text $body]]
        } elseif {$mode eq "stretch"} {
            if {![regexp {^- (.*)$} $l -> body]} { error "unparsed stretch row: $l" }
            incr n
            dict set out stretch s$n [dict merge [parse_line $body] [list text $body]]
        }
    }
    if {[dict size [dict get $out binding]] == 0} { error "no binding rows found in the brief" }
    if {[dict size [dict get $out stretch]] == 0} { error "no stretch rows found in the brief" }
    return $out
}

# same: numbers compared to 1e-9 relative, lists element by element.
proc same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {abs($x - $y) > 1e-9 * max(abs($x), abs($y))} { return 0 }
        } elseif {$x ne $y} { return 0 }
    }
    return 1
}

# differences: every field of tcl/spec.tcl that differs from the parsed
# brief; "" when they agree.
proc differences {brief} {
    set diffs {}
    set bid [dict keys [dict get $brief binding]]
    set sid [dict keys [dict get $brief stretch]]
    if {$bid ne [clasp::spec::rows binding]} { lappend diffs "binding rows: brief $bid, spec [clasp::spec::rows binding]" }
    if {$sid ne [clasp::spec::rows stretch]} { lappend diffs "stretch rows: brief $sid, spec [clasp::spec::rows stretch]" }
    set five [dict get $brief corners]
    set header [dict get $brief bheader]
    if {![string match "*all five corners*" $header] || [llength $five] != 5} {
        lappend diffs "binding header '$header' / corner list '$five' do not give five corners"
    }
    foreach kind {binding stretch} {
        dict for {id b} [dict get $brief $kind] {
            if {[catch {clasp::spec::row $id} r]} { lappend diffs "row $id: not in the spec"; continue }
            if {[dict get $r kind] ne $kind} { lappend diffs "row $id: kind [dict get $r kind], brief $kind" }
            if {[string first [string tolower [dict get $r title]] [string tolower [dict get $b text]]] < 0} {
                lappend diffs "row $id: title '[dict get $r title]' not in the brief's line '[dict get $b text]'"
            }
            foreach f {limit unit sense supply temps temp_kind freq load settle} {
                if {![same [dict get $r $f] [dict get $b $f]]} {
                    lappend diffs "row $id: $f is '[dict get $r $f]', the brief gives '[dict get $b $f]'"
                }
            }
            set want [expr {$kind eq "binding" ? $five : {}}]
            if {![same [dict get $r corners] $want]} {
                lappend diffs "row $id: corners '[dict get $r corners]', the brief gives '$want'"
            }
            set want [expr {[dict get $r bench] eq "startup" ? [dict get $brief ramp] : ""}]
            if {![same [dict get $r ramp] $want]} {
                lappend diffs "row $id: ramp '[dict get $r ramp]', the brief gives '$want'"
            }
        }
    }
    return $diffs
}

# ---- tests ------------------------------------------------------------------
test spec-brief-1 {the study brief is readable at run time} -body {
    string length [brief_text]
} -match regexp -result {^[1-9][0-9]+$}

test spec-brief-2 {the brief parses: six binding rows and five stretch rows} -body {
    set b [parse_brief [brief_text]]
    list [dict keys [dict get $b binding]] [dict keys [dict get $b stretch]]
} -result {{1 2 3 4 5 6} {s1 s2 s3 s4 s5}}

test spec-brief-3 {every limit, unit, sense, supply, temperature, corner list and condition of tcl/spec.tcl is the brief's} -body {
    join [differences [parse_brief [brief_text]]] \n
} -result {}

test spec-brief-4 {each binding row is judged at the five corners, each stretch row at none} -body {
    set out {}
    foreach id [clasp::spec::rows] { lappend out $id [dict get [clasp::spec::row $id] corners] }
    set out
} -result {1 {tt ff ss sf fs} 2 {tt ff ss sf fs} 3 {tt ff ss sf fs} 4 {tt ff ss sf fs} 5 {tt ff ss sf fs} 6 {tt ff ss sf fs} s1 {} s2 {} s3 {} s4 {} s5 {}}

test spec-corners-1 {clasp::corners_all is the brief's five corners, in the brief's order} -body {
    set b [parse_brief [brief_text]]
    expr {[clasp::corners_all] eq [dict get $b corners] ? "same" : "common.tcl [clasp::corners_all], brief [dict get $b corners]"}
} -result same

test spec-corners-2 {each of the five corners is a section of the kit's model library} -body {
    set f [open [clasp::kit_file libs.tech combined sky130.lib.spice] r]
    set t [read $f]; close $f
    set missing {}
    foreach c [clasp::corners_all] {
        if {![regexp -line "^\\.lib $c\\s*\$" $t]} { lappend missing $c }
    }
    set missing
} -result {}

test spec-corners-3 {clasp::corners_all holds the literal list tt ff ss sf fs} -body {
    clasp::corners_all
} -result {tt ff ss sf fs}

test spec-bench-1 {every row measured by a bench names its bench; rows of other steps name none} -body {
    set bad {}
    foreach id [clasp::spec::rows] {
        set r [clasp::spec::row $id]
        if {([dict get $r step] eq "bench") != ([dict get $r bench] ne "")} { lappend bad $id }
        if {[dict get $r step] ni {bench layout mc}} { lappend bad $id }
    }
    list $bad [clasp::spec::benches]
} -result {{} {tempco supply psrr startup}}

test spec-bench-2 {each limit is a finite number and each sense max or min} -body {
    set bad {}
    foreach id [clasp::spec::rows] {
        set r [clasp::spec::row $id]
        if {![string is double -strict [dict get $r limit]] || [dict get $r sense] ni {max min}} { lappend bad $id }
    }
    set bad
} -result {}

# ---- the checker itself must catch a garbled or cut brief -------------------
test spec-garbled-1 {a brief whose row-2 limit is changed gives a difference} -body {
    set t [brief_text]
    set i [string first "at most 150 ppm" $t]
    if {$i < 0} { error "row 2's limit not found in the brief" }
    set t [string replace $t $i [expr {$i + 14}] "at most 160 ppm"]
    join [differences [parse_brief $t]] \n
} -match glob -result {*row 2: limit is '150', the brief gives '160*}

test spec-garbled-2 {a brief whose PSRR sense is flipped gives a difference} -body {
    set t [brief_text]
    set i [string first "at least 20 dB" $t]
    if {$i < 0} { error "row 4's limit not found in the brief" }
    set t [string replace $t $i [expr {$i + 7}] "at most"]
    join [differences [parse_brief $t]] \n
} -match glob -result {*row 4: sense is 'min', the brief gives 'max'*}

test spec-garbled-3 {a brief with a binding row removed does not pass} -body {
    set t [brief_text]
    set lines {}
    foreach l [split $t \n] { if {![string match "3. *" $l]} { lappend lines $l } }
    catch {differences [parse_brief [join $lines \n]]} r
    expr {$r eq "" ? "passed" : "caught"}
} -result caught

test spec-garbled-4 {a brief with an unknown unit does not parse} -body {
    set t [string map {"at most 1 uA" "at most 1 uQ"} [brief_text]]
    list [catch {parse_brief $t} r] $r
} -match glob -result {1 {unparsed unit 'uQ'*}}

test spec-garbled-5 {a brief with a changed corner list gives a difference} -body {
    set t [string map {"-corners {tt ff ss sf fs}" "-corners {tt ff ss fs sf}"} [brief_text]]
    join [differences [parse_brief $t]] \n
} -match glob -result {*corners*}

test spec-garbled-6 {a missing brief fails clearly} -body {
    set ::env(CLASP_BRIEF) [file join $::env(CLASP_BUILD) no-such-brief.md]
    set c [catch {brief_text} r]
    unset ::env(CLASP_BRIEF)
    list $c $r
} -match glob -result {1 {the study brief is missing: *}}

test spec-garbled-7 {a brief with a changed supply condition gives a difference} -body {
    set t [string map [list "from -40 to 125 \u00b0C at 1.2 V" "from -40 to 125 \u00b0C at 1.3 V"] [brief_text]]
    join [differences [parse_brief $t]] \n
} -match glob -result {*row 2: supply is '1.2', the brief gives '1.3'*}

test spec-garbled-8 {a brief with a changed start-up temperature gives a difference} -body {
    set t [string map [list "at -40 and 125 \u00b0C" "at -40 and 120 \u00b0C"] [brief_text]]
    join [differences [parse_brief $t]] \n
} -match glob -result {*row 5: temps*}

# ---- size: the cross-check tolerance and the supply and current of the
# brief's example, against the brief's section on what stands behind `size`
source [file join $root tcl size.tcl]
proc size_terms {text} {
    if {![regexp {Each comparison must agree within (\d+)%} $text -> pct]} { error "no size tolerance found in the brief" }
    if {![regexp {clasp\.tcl size (\S+) -vdd (\S+) -itotal (\S+)} $text -> rv vdd it]} { error "no size example found in the brief" }
    return [dict create tolerance [expr {$pct / 100.0}] vdd $vdd itotal $it]
}
test spec-size-tolerance {the cross-check tolerance of size is the brief's} -body {
    set b [size_terms [brief_text]]
    expr {abs($clasp::size::tolerance - [dict get $b tolerance]) < 1e-12 ? "same" : "code $clasp::size::tolerance, brief [dict get $b tolerance]"}
} -result same
test spec-size-defaults {size's default -vdd and -itotal are those of the brief's example} -body {
    set b [size_terms [brief_text]]
    set f [open [file join $root tcl size.tcl]]; set t [read $f]; close $f
    set ob [format %c 123]
    list [expr {[string first "${ob}vdd.arg [dict get $b vdd] " $t] >= 0}] [expr {[string first "${ob}itotal.arg [dict get $b itotal] " $t] >= 0}]
} -result {1 1}
test spec-size-garbled {a brief with another tolerance gives a difference} -body {
    set b [size_terms [string map {"within 20%" "within 25%"} [brief_text]]]
    expr {abs($clasp::size::tolerance - [dict get $b tolerance]) < 1e-12}
} -result 0
test spec-size-missing {a brief without the tolerance fails, never passes} -body {
    catch {size_terms [string map {"within 20%" "closely"} [brief_text]]}
} -result 1

set failed $::tcltest::numTests(Failed)
file delete -force $::env(CLASP_BUILD)

# ---- the project's conditions where the brief states none -------------------
test spec-project-psrr-supplies {row 4 and s5 state no supply in the brief, so the PSRR supplies are the project's: three supplies within the 1.8 V devices' range, the ends of row 3's range among them} -body {
    set b [parse_brief [brief_text]]
    list [dict get $b binding 4 supply] [dict get $b stretch s5 supply] \
        [llength $clasp::spec::psrr_supplies] \
        [expr {[lsearch -real $clasp::spec::psrr_supplies 1.0] >= 0 && [lsearch -real $clasp::spec::psrr_supplies 1.8] >= 0}] \
        [expr {[clasp::measure::greatest $clasp::spec::psrr_supplies] <= 1.8 && [clasp::measure::least $clasp::spec::psrr_supplies] > 0}]
} -result {{} {} 3 1 1}
test spec-project-supply-sweep {the supply sweep runs over the brief's "supply sweep from 0 to 1.8 V" and covers row 3's range} -body {
    if {![regexp {supply sweep from ([0-9.]+) to ([0-9.]+) V} [brief_text] -> a b]} { error "no supply sweep in the brief" }
    lassign [dict get [clasp::spec::row 3] supply] lo hi
    list [same $clasp::spec::supply_sweep [list $a $b]] [expr {$lo >= $a && $hi <= $b}]
} -result {1 1}
test spec-project-psrr-temp {the PSRR bench's temperature is row 3's (27 C), the brief's one stated room temperature} -body {
    same $clasp::spec::psrr_temp [dict get [clasp::spec::row 3] temps]
} -result 1
test spec-project-startup {the start-up transient runs past row 5's limit and the equilibrium fraction is a fraction} -body {
    list [expr {$clasp::spec::startup_stop > [dict get [clasp::spec::row 5] limit]}] \
        [expr {$clasp::spec::equilibrium_fraction > 0 && $clasp::spec::equilibrium_fraction < 1}] \
        [expr {$clasp::spec::psrr_dc_freq > 0 && $clasp::spec::psrr_dc_freq < [dict get [clasp::spec::row 4] freq]}]
} -result {1 1 1}
test spec-project-startup-load {row 5's load on VREF is row 4's (the brief's 4 pF, the one load it names); the brief names none for row 5} -body {
    set b [parse_brief [brief_text]]
    if {![regexp {PSRR at 1 MHz with ([0-9.]+) pF load} [brief_text] -> pf]} { error "no row 4 load in the brief" }
    list [expr {abs([clasp::spec::startup_load] - $pf * 1e-12) < 1e-18}] [dict get $b binding 5 load] \
        [expr {[clasp::spec::startup_load] == [dict get [clasp::spec::row 4] load]}]
} -result {1 {} 1}
test spec-project-startup-robustness {the robustness cases are the project's: the brief names no ramp but row 5's 10 us and no brown-out; the list holds row 5's ramp, ramps past row 5's limit, dips below row 5's supply} -body {
    set t [brief_text]
    list [regexp -nocase {brown-?out} $t] [regexp {(1|10) ms} $t] \
        [expr {[lsearch -real $clasp::spec::startup_ramps [dict get [clasp::spec::row 5] ramp]] >= 0}] \
        [expr {[clasp::measure::greatest $clasp::spec::startup_ramps] > [dict get [clasp::spec::row 5] limit]}] \
        [expr {[clasp::measure::greatest $clasp::spec::brownout_levels] < [dict get [clasp::spec::row 5] supply]
            && [clasp::measure::least $clasp::spec::brownout_levels] >= 0}] \
        [expr {$clasp::spec::brownout_edge > 0 && $clasp::spec::brownout_hold > $clasp::spec::brownout_edge}]
} -result {0 0 1 1 1 1}
test spec-project-continuation {the continuation runs from the top of row 3's range (the brief's 1.8 V) down to row 5's supply in steps that divide it; the state tolerance is a fraction} -body {
    lassign [dict get [clasp::spec::row 3] supply] lo hi
    set n [expr {($hi - [dict get [clasp::spec::row 5] supply]) / $clasp::spec::continuation_step}]
    list $hi [expr {abs($n - round($n)) < 1e-9}] [expr {$clasp::spec::state_tolerance > 0 && $clasp::spec::state_tolerance < 0.1}]
} -result {1.8 1 1}
test spec-no-regulation {"does not regulate" is a miss for row 5 and not a figure of any other row} -body {
    list [clasp::spec::judge 5 $clasp::spec::no_regulation] \
        [catch {clasp::spec::judge 2 $clasp::spec::no_regulation}] \
        [clasp::spec::figure_text 5 $clasp::spec::no_regulation]
} -result {fail 1 {does not regulate}}
test spec-line-sensitivity-formula {row 3's formula on hand figures: |0.5 - 0.4| / 0.45 / 0.8 V = 27.78 %/V, and the sign of the change does not matter} -body {
    list [format %.4f [clasp::spec::line_sensitivity 0.4 0.45 0.5]] [format %.4f [clasp::spec::line_sensitivity 0.5 0.45 0.4]]
} -result {27.7778 27.7778}
test spec-no-start {"does not start" is a miss for row 5 and not a figure of any other row} -body {
    list [clasp::spec::judge 5 $clasp::spec::no_start] \
        [catch {clasp::spec::judge 3 $clasp::spec::no_start}] \
        [clasp::spec::figure_text 5 $clasp::spec::no_start]
} -result {fail 1 {does not start}}

cleanupTests
exit [expr {$failed > 0}]
