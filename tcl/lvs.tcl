# Extraction and LVS of a saved layout.
#
#   clasp::lvs::extract cell magdir outdir ?sch_spice?
#       Magic extraction, one Magic process per step (layout/extract.tcl):
#       the LVS netlist and a flat netlist with parasitic capacitance.  Checks
#       the .subckt port order against the schematic's and the device sizes
#       (model, W, L, count) against the schematic's, and runs an ngspice
#       .op on the pex netlist; a warning that Magic's extraction prints
#       (extract_log: for instance two unconnected nodes carrying one label,
#       or two ports shorted) fails the step; returns
#       {lvs <path> pex <path> sch <path> ndev <n> op <port voltages>}.
#   clasp::lvs::pex_op spice cell outdir ?supplies?
#       ngspice .op of a netlist with the kit's models (tt); returns the port
#       voltages.
#   clasp::lvs::compare layout_spice schematic_spice cell outdir
#       netgen LVS with the kit's setup, on two parent cells that instantiate
#       the cell by position, so that the port order is compared too (netgen
#       matches the pins of the top cell by name).  Returns
#       {verdict pass|fail reasons {...} report <path> json <path>}.
#   clasp::lvs::parse report_text json_text ?cells?
#       the verdict on the texts of a netgen report and its -json output.
#   clasp::lvs::gate result
#       gate_fail unless a compare result passed.
#   clasp::lvs::extract_log text
#       the warnings in the log of one extraction step (layout/extract.tcl);
#       a garbled log fails.  Returns {warnings {...} cells {...}}.
#
# Every check that cannot run, or whose report is missing or incomplete,
# fails; nothing here reads an exit code of magic or netgen as a verdict.

namespace eval clasp::lvs {
    # Name of the parent cell written around the cell for the LVS run.
    variable top clasp_lvs_top
    # Kit device models whose W and L are compared with the schematic.
    variable kit_device_glob sky130_fd_pr__*
}

# ---- SPICE reading ------------------------------------------------------

# spice_cards: the cards of a SPICE text, continuation lines joined, comment
# lines and inline comments ($ or ;) removed, blank lines dropped.
proc clasp::lvs::spice_cards {text} {
    set cards {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        foreach c {$ ;} {
            set i [string first " $c" $t]
            if {$i >= 0} { set t [string trimright [string range $t 0 $i-1]] }
        }
        if {[string index $t 0] eq "+"} {
            if {[llength $cards] == 0} { clasp::gate_fail "SPICE continuation line with nothing before it: '$t'" }
            lset cards end "[lindex $cards end] [string range $t 1 end]"
        } else {
            lappend cards $t
        }
    }
    return $cards
}

# subckts: dict name -> {ports {...} cards {...} params {...}} of every
# .subckt in a SPICE text (params: the words of the .subckt line after its
# ports, from the first name=value or "params:" on; {} for most cells).
# An unterminated or nested .subckt, or one defined twice, fails.
proc clasp::lvs::subckts {text} {
    set result [dict create]
    set cur ""
    foreach card [spice_cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {$cur ne ""} { clasp::gate_fail "nested .subckt in netlist: '$card'" }
            set cur [lindex $words 1]
            if {$cur eq ""} { clasp::gate_fail "a .subckt line without a name" }
            if {[dict exists $result $cur]} { clasp::gate_fail ".subckt $cur defined twice" }
            set ports {}
            set params {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0 || [string equal -nocase $w params:]} {
                    set params [lrange $words [expr {2 + [llength $ports]}] end]
                    break
                }
                lappend ports $w
            }
            dict set result $cur [dict create ports $ports cards {} params $params]
        } elseif {$key eq ".ends"} {
            if {$cur eq ""} { clasp::gate_fail ".ends without .subckt" }
            set cur ""
        } elseif {$cur ne ""} {
            dict with result $cur { lappend cards $card }
        }
    }
    if {$cur ne ""} { clasp::gate_fail ".subckt $cur has no .ends (truncated netlist?)" }
    return $result
}

# ports: the port list of .subckt cell in a SPICE file.
proc clasp::lvs::ports {path cell} {
    set subs [subckts [clasp::read_file $path]]
    if {![dict exists $subs $cell]} { clasp::gate_fail "no .subckt $cell in [file tail $path]" }
    return [dict get $subs $cell ports]
}

# card_words: the words of a SPICE card, a quoted expression ('...', as
# xschem writes ad and as) kept whole.
proc clasp::lvs::card_words {card} {
    set out {}
    set cur ""
    set q 0
    foreach ch [split $card ""] {
        if {$ch eq "'"} { set q [expr {!$q}]; append cur $ch; continue }
        if {!$q && [string is space $ch]} {
            if {$cur ne ""} { lappend out $cur; set cur "" }
            continue
        }
        append cur $ch
    }
    if {$q} { clasp::gate_fail "unbalanced quote in SPICE card: '$card'" }
    if {$cur ne ""} { lappend out $cur }
    return $out
}

# instance: splits an X card into {name nodes ref params}; params is a dict
# with lower-case keys (a value may be a quoted expression).
proc clasp::lvs::instance {card} {
    set words [card_words $card]
    set params [dict create]
    set pos {}
    foreach w [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $w -> k v]} {
            dict set params [string tolower $k] $v
        } else {
            if {[dict size $params] > 0} { clasp::gate_fail "unparsed SPICE card (node after a parameter): '$card'" }
            lappend pos $w
        }
    }
    if {[llength $pos] < 2} { clasp::gate_fail "unparsed SPICE card: '$card'" }
    return [list [lindex $words 0] [lrange $pos 0 end-1] [lindex $pos end] $params]
}

# spice_number: a SPICE number with an optional scale suffix, in base units.
proc clasp::lvs::spice_number {what v} {
    set s [string tolower $v]
    set mult 1.0
    foreach {suf m} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[regexp "^(\[-+0-9.eE\]+)${suf}\[a-z\]*\$" $s -> num]} {
            set s $num
            set mult $m
            break
        }
    }
    if {![string is double -strict $s]} { clasp::gate_fail "unparsed number for $what: '$v'" }
    return [expr {$s * $mult}]
}

# devices: the kit devices of .subckt cell, flattened through the subcircuits
# the text defines, as a list of {model w l count}; m multiplies the count,
# nf splits W into nf fingers of W/nf each (as Magic extracts fingers).  A
# card that is neither a kit device nor a defined subcircuit, or a .subckt
# missing, fails.  Only X cards and C cards (parasitics, ignored) are
# expected in these netlists; any other card fails as unparsed.
proc clasp::lvs::devices {text cell} {
    set subs [subckts $text]
    if {![dict exists $subs $cell]} { clasp::gate_fail "no .subckt $cell in the netlist" }
    return [devices_in $subs $cell 1 0]
}

proc clasp::lvs::devices_in {subs cell mult depth} {
    variable kit_device_glob
    if {$depth > 20} { clasp::gate_fail "subcircuit nesting deeper than 20 at $cell" }
    set devs {}
    foreach card [dict get $subs $cell cards] {
        set first [string toupper [string index $card 0]]
        switch -- $first {
            C { continue }
            X {
                lassign [instance $card] name nodes ref params
                set m 1
                if {[dict exists $params m]} { set m [spice_number "m of $name" [dict get $params m]] }
                if {[dict exists $params mult]} { set m [expr {$m * [spice_number "mult of $name" [dict get $params mult]]}] }
                if {$m != round($m) || $m < 1} { clasp::gate_fail "m of $name is not a positive whole number: $m" }
                set m [expr {int(round($m))}]
                if {[dict exists $subs $ref]} {
                    lappend devs {*}[devices_in $subs $ref [expr {$mult * $m}] [expr {$depth + 1}]]
                } elseif {[string match $kit_device_glob $ref]} {
                    foreach k {w l} {
                        if {![dict exists $params $k]} { clasp::gate_fail "device $name ($ref) has no $k" }
                    }
                    set w [spice_number "w of $name" [dict get $params w]]
                    set l [spice_number "l of $name" [dict get $params l]]
                    set nf 1
                    if {[dict exists $params nf]} { set nf [spice_number "nf of $name" [dict get $params nf]] }
                    if {$nf != round($nf) || $nf < 1} { clasp::gate_fail "nf of $name is not a positive whole number: $nf" }
                    set nf [expr {int(round($nf))}]
                    lappend devs [list $ref [expr {double($w) / $nf}] [expr {double($l)}] [expr {$mult * $m * $nf}]]
                } else {
                    clasp::gate_fail "instance $name of '$ref': neither a kit device nor a subcircuit of the netlist"
                }
            }
            default { clasp::gate_fail "unparsed card in .subckt $cell: '$card'" }
        }
    }
    return $devs
}

# flatten: the cards of .subckt cell with every instance of a subcircuit
# that the text defines expanded in place, down to the devices, as a list
# of dicts {card path name}: card is the device's card with its name and
# nodes renamed for the flat cell, path the instance names that lead to it
# in the hierarchical netlist as ngspice names them (lower case, outermost
# first; {} for a device of the cell itself; the copies of an instance with
# m > 1 share it) and name its own card name (lower case).  Renaming: a node inside an instance
# becomes <node>_<instance path joined by _>, a device <name>_<instance
# path>; the cell's own nodes and devices keep their names.  An instance
# with m (or mult) N > 1 is expanded N times, the copies told apart by _mK
# after the instance name, as N cells in parallel.  A sub-cell with
# parameters, an instance whose node count is not its subcircuit's port
# count, a control card inside a sub-cell, a card of a kind it cannot read,
# a renamed node or device that collides with another, or nesting deeper
# than 20 fails.  cards: the cell's cards (clasp::lvs::subckts form); subs:
# every subcircuit of the text.
proc clasp::lvs::flatten {subs cell} {
    set key ""
    dict for {n d} $subs { if {[string equal -nocase $n $cell]} { set key $n } }
    if {$key eq ""} { clasp::gate_fail "no .subckt $cell in the netlist" }
    set out [Flatten $subs $key [dict create] {} {} 0]
    # collisions: two devices of one name in the flat cell
    set seen [dict create]
    foreach d $out {
        set n [string tolower [lindex [card_words [dict get $d card]] 0]]
        if {[dict exists $seen $n]} { clasp::gate_fail "flattening $cell: two devices named $n" }
        dict set seen $n 1
    }
    return $out
}

# card_node_count: how many nodes a device card of this first letter has
# ("" for an X card: every word before the reference).
proc clasp::lvs::card_node_count {first} {
    switch -- $first {
        m { return 4 }
        e - g { return 4 }
        q { return 3 }
        r - c - l - d - v - i - f - h - b { return 2 }
        x { return "" }
    }
    return -1
}

proc clasp::lvs::Flatten {subs key map path copies depth} {
    if {$depth > 20} { clasp::gate_fail "subcircuit nesting deeper than 20 at $key" }
    set sub [dict get $subs $key]
    set suffix [expr {[llength $copies] ? "_[join $copies _]" : ""}]
    set out {}
    foreach card [dict get $sub cards] {
        set w [card_words $card]
        set first [string tolower [string index [lindex $w 0] 0]]
        if {$first eq "."} {
            if {$depth > 0} { clasp::gate_fail "cannot flatten $key: control card '$card' inside a sub-cell" }
            continue
        }
        set cnt [card_node_count $first]
        if {$cnt eq -1} { clasp::gate_fail "cannot flatten $key: unparsed card '$card'" }
        if {$first eq "x"} {
            lassign [instance $card] name nodes ref params
            set child ""
            dict for {n d} $subs { if {[string equal -nocase $n $ref]} { set child $n } }
            if {$child ne ""} {
                set cports [dict get $subs $child ports]
                if {[llength $nodes] != [llength $cports]} {
                    clasp::gate_fail "cannot flatten $key: instance $name has [llength $nodes] nodes, .subckt $child has [llength $cports] ports"
                }
                set m 1
                foreach k {m mult} {
                    if {[dict exists $params $k]} { set m [expr {$m * [spice_number "$k of $name" [dict get $params $k]]}] }
                    dict unset params $k
                }
                if {[dict size $params]} { clasp::gate_fail "cannot flatten $key: instance $name of $child has parameters ([join [dict keys $params] {, }])" }
                if {$m != round($m) || $m < 1} { clasp::gate_fail "cannot flatten $key: m of $name is not a positive whole number: $m" }
                if {[llength [dict get $subs $child params]]} {
                    clasp::gate_fail "cannot flatten $key: .subckt $child has parameters ([join [dict get $subs $child params]])"
                }
                for {set k 1} {$k <= int(round($m))} {incr k} {
                    set iname [string tolower $name]
                    set cname $iname
                    if {$m > 1} { append cname _m$k }
                    set cmap [dict create]
                    foreach p $cports n $nodes { dict set cmap [string tolower $p] [MapNode $map $n $suffix] }
                    lappend out {*}[Flatten $subs $child $cmap [concat $path [list $iname]] \
                        [concat $copies [list $cname]] [expr {$depth + 1}]]
                }
                continue
            }
            set cnt [llength $nodes]
        }
        if {[llength $w] < $cnt + 1} { clasp::gate_fail "cannot flatten $key: card with too few nodes '$card'" }
        set name [lindex $w 0]
        set new [list $name$suffix]
        foreach n [lrange $w 1 $cnt] { lappend new [MapNode $map $n $suffix] }
        lappend new {*}[lrange $w [expr {$cnt + 1}] end]
        lappend out [dict create card [join $new " "] path $path name [string tolower $name]]
    }
    return $out
}

proc clasp::lvs::MapNode {map n suffix} {
    set k [string tolower $n]
    if {[dict exists $map $k]} { return [dict get $map $k] }
    if {$k eq "0" || $suffix eq ""} { return $n }
    return $n$suffix
}

# device_table: {model w l count} list -> sorted list of {model l w} with one
# entry per device (count expanded).
proc clasp::lvs::device_table {devs} {
    set rows {}
    foreach d $devs {
        lassign $d model w l n
        for {set i 0} {$i < $n} {incr i} { lappend rows [list $model $l $w] }
    }
    # stable sorts: the last one is the first key
    return [lsort -index 0 [lsort -index 1 -real [lsort -index 2 -real $rows]]]
}

# size_near: netgen's rule with the kit setup's tolerance: |x-y| at most
# tol times the mean of the two.
proc clasp::lvs::size_near {x y tol} {
    expr {$x > 0 && $y > 0 && abs($x - $y) <= $tol * ($x + $y) / 2.0}
}

# check_sizes: the devices of the layout netlist against the schematic's:
# same number of devices, and each layout device paired with a schematic
# device of the same model whose W and L lie within a relative tolerance of
# tol of the mean of the two (netgen's rule with the kit setup's 1 %).  A factor of 1e6 (metres for microns) or 2
# fails.  Returns the number of devices compared.
proc clasp::lvs::check_sizes {layout_text sch_text cell {tol 0.01}} {
    set lay [device_table [devices $layout_text $cell]]
    set sch [device_table [devices $sch_text $cell]]
    if {[llength $sch] == 0} { clasp::gate_fail "schematic of $cell has no devices" }
    if {[llength $lay] == 0} { clasp::gate_fail "layout netlist of $cell has no devices" }
    if {[llength $lay] != [llength $sch]} {
        clasp::gate_fail "layout netlist of $cell has [llength $lay] devices, the schematic [llength $sch]"
    }
    # each layout device is paired with an unpaired schematic device of the
    # same model whose W and L both lie within the tolerance (pairing by a
    # sort order alone would pair a device whose L moved a little past a
    # device of another W but the same L)
    foreach m [lsort -unique [concat [lmap a $lay {lindex $a 0}] [lmap b $sch {lindex $b 0}]]] {
        set nl [llength [lsearch -all -index 0 $lay $m]]
        set ns [llength [lsearch -all -index 0 $sch $m]]
        if {$nl != $ns} {
            clasp::gate_fail "device models differ: layout has $nl $m, the schematic $ns"
        }
    }
    set free $sch
    foreach a $lay {
        lassign $a ma la wa
        set hit -1
        set i 0
        foreach b $free {
            lassign $b mb lb wb
            if {$ma eq $mb && [size_near $la $lb $tol] && [size_near $wa $wb $tol]} { set hit $i; break }
            incr i
        }
        if {$hit < 0} {
            set same [lsearch -all -inline -index 0 $free $ma]
            if {[llength $same] == 0} {
                clasp::gate_fail "device models differ: layout has a $ma the schematic does not"
            }
            clasp::gate_fail "device size differs ($ma): layout w=$wa l=$la matches no schematic device within [expr {$tol*100}] % of the mean (schematic: [join [lmap b $same {format w=%s,l=%s [lindex $b 2] [lindex $b 1]}] {; }])"
        }
        set free [lreplace $free $hit $hit]
    }
    return [llength $lay]
}

# check_ports: the .subckt line of cell in path must list exactly the ports,
# in order, of the schematic.
proc clasp::lvs::check_ports {path cell want} {
    set got [ports $path $cell]
    if {$got ne $want} {
        clasp::gate_fail "port order of .subckt $cell in [file tail $path] is {$got}, the schematic's is {$want}"
    }
    return $got
}

# ---- extraction ---------------------------------------------------------

proc clasp::lvs::extract_script {} {
    return [file join $::clasp::root layout extract.tcl]
}

# extract_log: the warnings of Magic's extraction in the text of an
# extraction step's log: the part between CLASP-EXTRACT-BEGIN and
# CLASP-EXTRACT-END that layout/extract.tcl prints around `extract all` and
# ext2spice.  Every line there must be one of the forms Magic 8.3.629 prints
# (seen in runs on the npvr layout, clean and with planted faults):
#   Extracting <cell> into <file>:                  (no warning)
#   Cell <cell> read from path <folder>             (no warning)
#   exttospice finished.                            (no warning)
#   <cell>: [N error(s)] [N warning(s)]             e.g. "npvr: 2 warnings"
#   Total of N warning(s).   Total of N error(s) (check feedback entries).
#   Feedback #i: <text>      e.g. 'Feedback #1: Label "VDD" attached to more
#                            than one unconnected node: m1_16404_n120#'
#   Warning: <text>          e.g. 'Warning:  Ports "VSS" and "VDD" are
#                            electrically shorted.'
#   [Non-global ]Label "<name>" attached to more than one unconnected node: <node>
#   CLASP-EXTRACT-FEEDBACK <n>                      (the script's own count)
# Any other line there, a missing or repeated mark, a number of feedback
# lines other than the count, or per-cell counts that do not add up to the
# total fails as a garbled log.  Returns {warnings {<line> ...} cells
# {<cell> ...}}: the warning lines (every count line with N > 0, total line,
# feedback entry and warning text), in log order, and the cells extracted.
proc clasp::lvs::extract_log {text} {
    set lines [split [string map {"\r" ""} $text] \n]
    set b [lsearch -all -exact $lines CLASP-EXTRACT-BEGIN]
    set e [lsearch -all -exact $lines CLASP-EXTRACT-END]
    if {[llength $b] != 1 || [llength $e] != 1 || [lindex $e 0] < [lindex $b 0]} {
        clasp::gate_fail "extraction log garbled: [llength $b] CLASP-EXTRACT-BEGIN and [llength $e] CLASP-EXTRACT-END lines, expected one of each in that order"
    }
    set warnings {}
    set cells {}
    set sum [dict create error 0 warning 0]
    set total [dict create]
    set nfb ""
    set fb 0
    foreach line [lrange $lines [expr {[lindex $b 0] + 1}] [expr {[lindex $e 0] - 1}]] {
        set t [string trim $line]
        if {$t eq "" || $t eq "exttospice finished."} { continue }
        if {[regexp {^Extracting (\S+) into \S.*:$} $t -> c]} {
            lappend cells $c
        } elseif {[regexp {^Cell \S+ read from path \S} $t]} {
            # a subcell loaded as the extraction reaches it
        } elseif {[regexp {^\S+:((?: [0-9]+ errors?)?)((?: [0-9]+ warnings?)?)$} $t -> er wa] && "$er$wa" ne ""} {
            foreach {kind part} [list error $er warning $wa] {
                if {$part ne ""} { dict incr sum $kind [scan [string trim $part] %d] }
            }
            if {[regexp {[1-9]} "$er$wa"]} { lappend warnings $t }
        } elseif {[regexp {^Total of ([0-9]+) (error|warning)s?(?: \(check feedback entries\))?\.$} $t -> n kind]} {
            if {[dict exists $total $kind]} { clasp::gate_fail "extraction log garbled: a second total of ${kind}s: '$t'" }
            dict set total $kind [scan $n %d]
            if {$n > 0} { lappend warnings $t }
        } elseif {[regexp {^Feedback #([0-9]+): (\S.*)$} $t -> i msg]} {
            incr fb
            if {$i != $fb} { clasp::gate_fail "extraction log garbled: feedback entry $i where $fb was expected: '$t'" }
            lappend warnings $msg
        } elseif {[regexp {^Warning:\s*\S} $t]
                  || [regexp {^(?:Non-global )?[Ll]abel "[^"]*" attached to more than one unconnected node: \S+$} $t]} {
            lappend warnings $t
        } elseif {[regexp {^CLASP-EXTRACT-FEEDBACK ([0-9]+)$} $t -> n]} {
            if {$nfb ne ""} { clasp::gate_fail "extraction log garbled: a second CLASP-EXTRACT-FEEDBACK line" }
            set nfb [scan $n %d]
        } else {
            clasp::gate_fail "extraction log garbled: unparsed line in the extraction's output: '$t'"
        }
    }
    if {$nfb eq ""} { clasp::gate_fail "extraction log garbled: no CLASP-EXTRACT-FEEDBACK line" }
    if {$fb != $nfb} { clasp::gate_fail "extraction log garbled: $fb feedback lines, the feedback count is $nfb" }
    foreach kind {error warning} {
        set tot [expr {[dict exists $total $kind] ? [dict get $total $kind] : 0}]
        if {$tot != [dict get $sum $kind]} {
            clasp::gate_fail "extraction log garbled: the cells' ${kind}s add up to [dict get $sum $kind], the total says $tot"
        }
    }
    if {[llength $cells] == 0} { clasp::gate_fail "extraction log garbled: no 'Extracting <cell> into <file>:' line" }
    return [dict create warnings $warnings cells $cells]
}

# extract_warning_check: gate_fail when the log text of an extraction step
# holds a warning (or cannot be read: extract_log); the message quotes the
# distinct warning lines.
proc clasp::lvs::extract_warning_check {text mode cell log} {
    set warnings [dict get [extract_log $text] warnings]
    if {[llength $warnings] == 0} { return }
    # the feedback texts and Warning lines first, the count lines after,
    # each once
    set first {}
    set counts {}
    foreach l $warnings {
        if {[regexp {^Total of |^\S+:( [0-9]+ (error|warning)s?)+$} $l]} {
            if {$l ni $counts} { lappend counts $l }
        } elseif {$l ni $first} {
            lappend first $l
        }
    }
    set q [lmap l [concat $first $counts] {string cat "'" $l "'"}]
    clasp::gate_fail "Magic extraction ($mode) of $cell reported warnings: [join $q {; }] (see $log)"
}

# magic_step: one extraction step in a Magic process of its own, in workdir;
# a warning of the extraction (extract_log) fails the step.
proc clasp::lvs::magic_step {mode cell magdir workdir out} {
    file delete -force $workdir
    file mkdir $workdir
    set log [file join $workdir magic-$mode.log]
    set params {}
    foreach k {cell magdir mode out} v [list $cell $magdir $mode $out] {
        append params [list set clasp_extract($k) $v] \n
    }
    clasp::write_file [file join $workdir extract-params.tcl] $params
    clasp::magic_run [extract_script] $log $workdir {} 600
    if {![file exists $out] || [file size $out] == 0} {
        clasp::gate_fail "Magic extraction ($mode) of $cell wrote no netlist (see $log)"
    }
    extract_warning_check [clasp::read_file $log] $mode $cell $log
    return $out
}

# extract: LVS and parasitic-capacitance netlists of the saved layout
# magdir/cell.mag.  sch_spice is the schematic's LVS netlist; when it is not
# given, xschem/<cell>.sch is netlisted (kind lvs).  The run works in a
# private folder (outdir/extract.tmp<pid>, one Magic process per step in
# lvs/ and pex/ below it); only when every check passed is that folder
# published as outdir/extract and the two netlists copied to
# outdir/<cell>.lvs.spice and outdir/<cell>.pex.spice, so a failed run leaves
# an earlier run's files in place.  A failed run's folder is kept as
# outdir/extract.failed.  The pex netlist is run through pex_op (ngspice .op
# with the kit's models, tt, VDD 1.8 V).  Returns {lvs <path> pex <path>
# sch <path> ndev <devices compared> op <pex_op result>}.
proc clasp::lvs::extract {cell magdir outdir {sch_spice ""}} {
    set magdir [file normalize $magdir]
    set outdir [file normalize $outdir]
    if {![file exists [file join $magdir $cell.mag]]} {
        clasp::gate_fail "layout missing: [file join $magdir $cell.mag]"
    }
    file mkdir $outdir
    set final [file join $outdir extract]
    set stage [clasp::stage_dir $final]
    if {[catch {extract_in $cell $magdir $stage $sch_spice} res opts]} {
        file delete -force $final.failed
        file rename -force $stage $final.failed
        # the message names files in the stage folder: name their kept place
        set msg [string map [list $stage $final.failed] $res]
        return -options $opts $msg
    }
    clasp::publish $stage $final
    set res [dict map {k v} $res {
        expr {[string first $stage/ $v] == 0 ? [file join $final [string range $v [string length $stage/] end]] : $v}
    }]
    set tag [pid]
    foreach mode {lvs pex} {
        set dest [file join $outdir $cell.$mode.spice]
        file copy -force [dict get $res $mode] $dest.tmp$tag
        file rename -force $dest.tmp$tag $dest
        dict set res $mode $dest
    }
    return $res
}

# extract_in: the steps and checks of extract, all in folder stage.
proc clasp::lvs::extract_in {cell magdir stage sch_spice} {
    if {$sch_spice eq ""} {
        set sch [file join $::clasp::root xschem $cell.sch]
        set sch_spice [clasp::xschem_netlist $sch $stage $cell.sch.spice lvs]
    }
    set sch_text [clasp::read_file $sch_spice]
    set sch_subs [subckts $sch_text]
    if {![dict exists $sch_subs $cell]} { clasp::gate_fail "no .subckt $cell in schematic netlist $sch_spice" }
    set want [dict get $sch_subs $cell ports]
    set res [dict create sch $sch_spice]
    foreach mode {lvs pex} {
        set work [file join $stage $mode]
        set out [file join $work $cell.$mode.spice]
        magic_step $mode $cell $magdir $work $out
        set text [clasp::read_file $out]
        set subs [subckts $text]
        if {![dict exists $subs $cell]} { clasp::gate_fail "extracted $mode netlist has no .subckt $cell ($out)" }
        check_ports $out $cell $want
        set n [check_sizes $text $sch_text $cell]
        if {$n == 0} { clasp::gate_fail "extracted $mode netlist of $cell has no devices" }
        dict set res $mode $out
        dict set res ndev $n
    }
    # the pex netlist must load with the kit's models and give an operating
    # point (VDD at 1.8 V, VSS at 0 V)
    dict set res op [pex_op [dict get $res pex] $cell [file join $stage op]]
    return $res
}

# ---- operating point of a netlist -----------------------------------------

# pex_op: ngspice .op of .subckt cell from spice with the kit's models at
# corner tt and 27 C.  supplies: dict port -> volts for the driven ports;
# every other port gets a 1 Gohm load to ground in the bench (outside the
# cell).  Returns dict port -> volts, and I(port) -> amperes into the + end
# of each supply's source (negative when the cell draws current from it).
# A missing value, a value that does not parse, or an ngspice error line
# fails.
proc clasp::lvs::pex_op {spice cell outdir {supplies {VDD 1.8 VSS 0}}} {
    set ngspice [clasp::need_tool ngspice]
    set spice [file normalize $spice]
    set ports [ports $spice $cell]
    file mkdir $outdir
    set deck "* operating point of $cell from [file tail $spice]\n"
    append deck [clasp::model_lines tt] ".include $spice\n.temp 27\n"
    set nodes {}
    set i 0
    foreach p $ports {
        set node [string tolower "n_$p"]
        lappend nodes $node
        if {[dict exists $supplies $p]} {
            append deck "V[incr i] $node 0 [dict get $supplies $p]\n"
        } else {
            append deck "R[incr i] $node 0 1e9\n"
        }
    }
    dict for {p v} $supplies {
        if {$p ni $ports} { clasp::gate_fail "pex_op: $cell has no port $p" }
    }
    append deck "X1 $nodes $cell\n.control\nop\n"
    foreach node $nodes { append deck "echo CLASP-OP $node \$&v($node)\n" }
    set i 0
    foreach p $ports {
        incr i
        if {[dict exists $supplies $p]} { append deck "echo CLASP-OP-I $p \$&i(v$i)\n" }
    }
    append deck "echo CLASP-OP-DONE\n.endc\n.end\n"
    set cir [clasp::write_file [file join $outdir op.cir] $deck]
    clasp::spiceinit $outdir
    set log [file join $outdir op.log]
    set code [clasp::run_tool [list $ngspice -b $cir] $log $outdir {} 300]
    set text [expr {[file exists $log] ? [clasp::read_file $log] : ""}]
    if {![string match *CLASP-OP-DONE* $text]} {
        clasp::gate_fail "ngspice .op of [file tail $spice] did not finish (exit $code, see $log)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match -nocase "*could not find*" $line]
            || [string match -nocase "*unknown subckt*" $line] || [string match -nocase "*no such*" $line]} {
            clasp::gate_fail "ngspice .op of [file tail $spice]: $line (see $log)"
        }
    }
    set result [dict create]
    foreach p $ports node $nodes {
        if {![regexp -line "^CLASP-OP $node (\\S+)\\s*\$" $text -> v]} {
            clasp::gate_fail "ngspice .op of [file tail $spice] printed no voltage for $p (see $log)"
        }
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            clasp::gate_fail "ngspice .op of [file tail $spice]: unparsed voltage '$v' for $p (see $log)"
        }
        dict set result $p $v
    }
    dict for {p volts} $supplies {
        if {![regexp -line "^CLASP-OP-I $p (\\S+)\\s*\$" $text -> v]
            || ![string is double -strict $v] || [string match -nocase *nan* $v]} {
            clasp::gate_fail "ngspice .op of [file tail $spice] printed no current for supply $p (see $log)"
        }
        dict set result I($p) $v
    }
    return $result
}

# ---- LVS ----------------------------------------------------------------

# Texts that fail a netgen report wherever they stand.
proc clasp::lvs::bad_texts {} {
    return {
        {Property errors were found}
        {with property errors}
        {had property errors}
        {Netlists do not match}
        {**Mismatch**}
        {failed pin matching}
        {(no matching pin)}
        {(no matching net)}
        {(no matching element)}
    }
}

# parse: verdict on the text of a netgen LVS report and of its -json output.
# cells: names that must each appear as a compared pair in the JSON (for
# compare: the cell and the parent).  Returns {verdict pass|fail reasons {...}}.
proc clasp::lvs::parse {report_text json_text {cells {}}} {
    set reasons {}
    if {[string trim $report_text] eq ""} {
        lappend reasons "LVS report is empty"
    } else {
        if {![regexp -line {^Final result: Circuits match uniquely\.\s*$} $report_text]} {
            lappend reasons "LVS report lacks 'Final result: Circuits match uniquely.'"
        }
        set finals [regexp -all -line -inline {^Final result:.*$} $report_text]
        foreach f $finals {
            if {![regexp {^Final result: Circuits match uniquely\.\s*$} $f]} {
                lappend reasons "LVS report: [string trim $f]"
            }
        }
        foreach bad [bad_texts] {
            if {[string first $bad $report_text] >= 0} {
                lappend reasons "LVS report holds '$bad'"
            }
        }
        # black boxes: only the kit's device placeholders may be black boxes
        foreach line [split $report_text \n] {
            if {[regexp {cell (\S+) is a placeholder, treated as a black box} $line -> c]
                || [regexp {Circuit 1 cell (\S+) and Circuit 2 cell \S+ are black boxes} $line -> c]} {
                if {![string match $::clasp::lvs::kit_device_glob $c]} {
                    lappend reasons "LVS treated cell $c as a black box"
                }
            }
        }
    }
    lappend reasons {*}[parse_json $json_text $cells]
    set reasons [lsort -unique $reasons]
    return [dict create verdict [expr {[llength $reasons] ? "fail" : "pass"}] reasons $reasons]
}

# parse_json: reasons to fail from netgen's -json output (empty list: none).
# Every compared pair must have no property errors, empty badnets and
# badelements, equal pins, device counts and net counts; the last entry is
# the top cell.
proc clasp::lvs::parse_json {json_text {cells {}}} {
    package require json
    if {[string trim $json_text] eq ""} { return [list "LVS JSON output is empty"] }
    if {[catch {json::json2dict $json_text} data]} {
        return [list "LVS JSON output does not parse: [lindex [split $data \n] 0]"]
    }
    if {[catch {llength $data} n] || $n == 0} { return [list "LVS JSON output holds no entry"] }
    set reasons {}
    set names {}
    set idx 0
    foreach entry $data {
        incr idx
        if {[catch {dict size $entry}]} { lappend reasons "LVS JSON entry $idx is not an object"; continue }
        if {![dict exists $entry name]} {
            # entries without a name are pin lists of device classes
            if {[dict exists $entry pins]} {
                lassign [dict get $entry pins] p1 p2
                if {$p1 ne $p2} { lappend reasons "LVS JSON entry $idx: device pins differ" }
            } else {
                lappend reasons "LVS JSON entry $idx has neither name nor pins"
            }
            continue
        }
        lassign [dict get $entry name] n1 n2
        lappend names $n1 $n2
        set what "LVS JSON, cell $n1/$n2"
        if {$n1 ne $n2} { lappend reasons "$what: compared cells have different names" }
        if {[dict exists $entry properties] && [llength [dict get $entry properties]] > 0} {
            lappend reasons "$what: property errors"
        }
        foreach k {badnets badelements} {
            if {![dict exists $entry $k]} {
                lappend reasons "$what: no $k section"
            } elseif {[llength [dict get $entry $k]] > 0} {
                lappend reasons "$what: $k not empty"
            }
        }
        foreach k {pins devices nets} {
            if {![dict exists $entry $k]} { lappend reasons "$what: no $k section"; continue }
            set v [dict get $entry $k]
            if {[llength $v] != 2} { lappend reasons "$what: $k section unparsed"; continue }
            lassign $v a b
            if {$a ne $b} { lappend reasons "$what: $k differ" }
        }
        if {$idx == $n && [llength $cells] > 0 && $n1 ne [lindex $cells end]} {
            lappend reasons "LVS JSON: last entry is $n1, not the top cell [lindex $cells end]"
        }
    }
    foreach c $cells {
        if {$c ni $names} { lappend reasons "LVS JSON: cell $c was not compared" }
    }
    return $reasons
}

# verdict_files: parse on the files a netgen run wrote; a missing file fails.
proc clasp::lvs::verdict_files {report json {cells {}}} {
    set missing {}
    foreach f [list $report $json] {
        if {![file exists $f]} { lappend missing "LVS output missing: $f" }
    }
    if {[llength $missing]} { return [dict create verdict fail reasons $missing] }
    return [parse [clasp::read_file $report] [clasp::read_file $json] $cells]
}

# parent_netlist: the netlist text followed by a parent cell that
# instantiates cell by position: its pins p1..pn take the cell's ports in the
# order of the cell's .subckt line.  A .end card is dropped (netgen would
# stop reading there, before the parent).
proc clasp::lvs::parent_netlist {text cell nports} {
    variable top
    set text [regsub -all -line -nocase {^\s*\.end\s*$} $text ""]
    set pins {}
    for {set i 1} {$i <= $nports} {incr i} { lappend pins p$i }
    return "$text\n* parent written by clasp::lvs::compare: the cell instantiated by position\n.subckt $top $pins\nX1 $pins $cell\n.ends\n"
}

proc clasp::lvs::compare {layout_spice schematic_spice cell outdir} {
    variable top
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set stage [clasp::stage_dir [file join $outdir lvs]]
    set report [file join $stage $cell.lvs.txt]
    set json   [file join $stage $cell.lvs.json]
    set reasons {}
    set texts {}
    foreach {what f} [list layout $layout_spice schematic $schematic_spice] {
        if {![file exists $f] || [file size $f] == 0} {
            lappend reasons "$what netlist missing or empty: $f"
            continue
        }
        set t [clasp::read_file $f]
        if {[catch {subckts $t} subs]} {
            lappend reasons "$what netlist unreadable: $subs"
            continue
        }
        if {![dict exists $subs $cell]} {
            lappend reasons "$what netlist has no .subckt $cell"
            continue
        }
        if {[dict exists $subs $top]} {
            lappend reasons "$what netlist already defines $top"
            continue
        }
        set np [llength [dict get $subs $cell ports]]
        if {$np == 0} { lappend reasons "$what netlist: .subckt $cell has no ports"; continue }
        dict set texts $what [list $t $np]
    }
    if {[llength $reasons] == 0} {
        lassign [dict get $texts layout] lt ln
        lassign [dict get $texts schematic] st sn
        if {$ln != $sn} {
            lappend reasons "layout .subckt $cell has $ln ports, the schematic's $sn"
        } else {
            set netgen [clasp::need_tool netgen]
            set setup [clasp::kit_file libs.tech netgen sky130A_setup.tcl]
            clasp::write_file [file join $stage parent_layout.spice] [parent_netlist $lt $cell $ln]
            clasp::write_file [file join $stage parent_schematic.spice] [parent_netlist $st $cell $sn]
            set log [file join $stage netgen.log]
            set code [clasp::run_tool [list $netgen -batch lvs "parent_layout.spice $top" \
                "parent_schematic.spice $top" $setup [file tail $report] -json] $log $stage {} 300]
            set v [verdict_files $report $json [list $cell $top]]
            lappend reasons {*}[dict get $v reasons]
            if {[dict get $v verdict] ne "pass" && [llength [dict get $v reasons]] == 0} {
                lappend reasons "LVS verdict undecided (netgen exit $code)"
            }
        }
    }
    set verdict [expr {[llength $reasons] ? "fail" : "pass"}]
    # a passing run replaces outdir/lvs; a failing one goes to outdir/lvs-failed
    set final [file join $outdir [expr {$verdict eq "pass" ? "lvs" : "lvs-failed"}]]
    clasp::publish $stage $final
    return [dict create verdict $verdict reasons $reasons \
        report [file join $final [file tail $report]] json [file join $final [file tail $json]]]
}

# gate: gate_fail unless the compare result passed.
proc clasp::lvs::gate {result} {
    if {![dict exists $result verdict] || [dict get $result verdict] ne "pass"} {
        set r [expr {[dict exists $result reasons] ? [dict get $result reasons] : [list {no verdict}]}]
        clasp::gate_fail "LVS failed: [join $r {; }]"
    }
    return pass
}
