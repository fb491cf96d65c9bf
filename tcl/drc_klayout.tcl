# A second DRC opinion on the GDS: the kit's KLayout deck
# libs.tech/klayout/drc/sky130A_mr.drc in batch, as foundry pre-checks run it.
#
#   clasp::klayout::drc cell gds outdir
#       one KLayout process runs the deck on gds with top cell `cell` and the
#       switches of [switches] (feol, beol and offgrid on); returns
#       {items N categories {{name count} ...} rules {name ...} top_cell cell
#        report <path> log <path> deck <path> switches {name value ...}}.
#       categories: the categories that hold items, with their item counts,
#       in the report's order; rules: every category the report defines (one
#       per rule the deck ran).  The report is written beside as
#       klayout-drc.tmp<pid>.lyrdb and renamed to outdir/klayout-drc.lyrdb only
#       once it parsed and the log showed every rule group, so a run that
#       could not finish leaves an earlier report in place.
#   clasp::klayout::run_deck cell gds outdir switches
#       the same with other switches (the tests run the deck without its
#       group switches through it); the report must still hold the rule
#       categories of every group in [groups].
#   clasp::klayout::parse text ?cell?
#       the items and categories of a .lyrdb report, read strictly.
#   clasp::klayout::gate result
#       gate_fail unless items is 0.
#
# Switches (-rd name=value) the deck reads, with its defaults and what CLASP
# passes (tcl: [switches]):
#   input        GDS to read                              (the cell's GDS)
#   top_cell     top cell to check; a name the GDS does not hold makes
#                KLayout exit 1 with no report. The deck reads $top_cell:
#                `-rd topcell=...` is ignored by it.     (cell)
#   report       report database to write; a relative name is taken in the
#                GDS's folder                             (absolute path)
#   feol         front-end rules (well, diff/tap, poly, implants, licon,
#                capm, hvi ...); default off              1
#   beol         back-end rules (li, mcon, met1..met5, vias, pad); default off
#                                                         1
#   offgrid      5 nm manufacturing grid and angle rules (x.1b, x.2) on every
#                layer; default off                       1
#   seal         seal-ring forms of the via and ring rules; default off; a
#                cell has no seal ring                    0
#   floating_met metal not touching a via (m1.x .. m5.x): a tile-level check;
#                default off                              0
#   sram_exclude leaves cells named like SRAM out of a few rules (nwell.6,
#                nsd/psd); default on                     1
#   thr          threads; default 4                       4
# The deck holds no density or fill rule (those are in the kit's separate
# met_min_ca_density.lydrc, not run here): nothing turns them on.
# Without feol, beol and offgrid the deck runs no rule, writes a report with
# no category and exits 0: such a report is refused (see [groups]), and the
# log must show each group's section.
#
# A check that cannot run fails with one line: a missing tool (usage error),
# a missing or non-GDS input, a non-zero exit, a missing report, a report
# that is not well-formed, lacks its <items> section, holds an item of a
# category or cell it does not define, is of another top cell or another
# deck, or lacks the rule categories of a group that must run.

namespace eval clasp::klayout {}

proc clasp::klayout::deck {} {
    return [clasp::kit_file libs.tech klayout drc sky130A_mr.drc]
}

# switches: the -rd switches of the run, in order (input and report added by
# run_deck).
proc clasp::klayout::switches {cell} {
    return [list top_cell $cell feol 1 beol 1 offgrid 1 seal 0 floating_met 0 sram_exclude 1 thr 4]
}

# groups: rule categories each rule group of the deck defines, a few per
# group (the clean npvr run of 2026-12-17 defined 83 FEOL, 78 BEOL and 75
# OFFGRID categories).  required: each must be in the report; refused: the
# categories of groups that must be off.  log: the line the deck prints when
# it enters the group.
proc clasp::klayout::groups {} {
    return {
        required {
            feol    {log "FEOL section" cats {nwell.1 difftap.1 poly.1a licon.1 npc.1 nsdm.1 psdm.1}}
            beol    {log "BEOL section" cats {li.1 ct.1 m1.1 via.1a m2.1 via2.1a m3.1 via3.1 m4.1 via4.1 m5.1}}
            offgrid {log "OFFGRID-ANGLES section" cats {diff_OFFGRID poly_OFFGRID li_OFFGRID m1_OFFGRID m2_OFFGRID m3_OFFGRID}}
        }
        refused {
            floating_met {m1.x m2.x m3.x m4.x m5.x}
            seal         {ct.3 via.3 via2.3 via4.3}
        }
    }
}

# ---- a small strict XML reader --------------------------------------------------
# xml_tree: the root element of text as a node {tag children text}; fails on
# anything outside the subset a report database uses (declaration, elements
# with or without attributes, self-closed elements, text with the five named
# and numeric entities): a comment, CDATA, a stray '<' or '&', an unclosed or
# mismatched element, text or a second element outside the root.
proc clasp::klayout::fail {msg} {
    clasp::gate_fail "KLayout DRC report: $msg"
}

proc clasp::klayout::xml_text {s} {
    set out ""
    while {[set i [string first & $s]] >= 0} {
        append out [string range $s 0 [expr {$i - 1}]]
        set s [string range $s $i end]
        if {![regexp {^&(lt|gt|amp|quot|apos|#[0-9]{1,7}|#x[0-9A-Fa-f]{1,6});} $s m e]} {
            fail "unparsed entity in '[string range $s 0 30]'"
        }
        switch -glob -- $e {
            lt   { append out < }
            gt   { append out > }
            amp  { append out & }
            quot { append out \" }
            apos { append out ' }
            #x*  { append out [format %c [scan [string range $e 2 end] %x]] }
            default { append out [format %c [scan [string range $e 1 end] %d]] }
        }
        set s [string range $s [string length $m] end]
    }
    return "$out$s"
}

proc clasp::klayout::xml_tree {text} {
    set text [string map {"\r" ""} $text]
    if {[string trim $text] eq ""} { fail "empty file" }
    if {![regexp -indices {^\s*<\?xml\s[^<>]*\?>} $text m]} {
        fail "no XML declaration at the start (not a report database)"
    }
    set pos [expr {[lindex $m 1] + 1}]
    set n [string length $text]
    set stack {}
    set root ""
    while {$pos < $n} {
        set lt [string first < $text $pos]
        set chunk [string range $text $pos [expr {$lt < 0 ? $n - 1 : $lt - 1}]]
        if {[string trim $chunk] ne ""} {
            if {[llength $stack] == 0} { fail "text outside the root element: '[string range [string trim $chunk] 0 60]'" }
            set t [lindex $stack end 2]
            lset stack end 2 "$t[xml_text $chunk]"
        }
        if {$lt < 0} { break }
        set gt [string first > $text $lt]
        if {$gt < 0} { fail "file ends inside a tag (truncated)" }
        set tag [string range $text $lt $gt]
        set pos [expr {$gt + 1}]
        if {[regexp {^<([A-Za-z_][-A-Za-z0-9_.]*)(?:\s+[A-Za-z_][-A-Za-z0-9_.:]*\s*=\s*(?:"[^"<]*"|'[^'<]*'))*\s*(/?)>$} $tag -> name close]} {
            if {$root ne "" && [llength $stack] == 0} { fail "a second element <$name> after the root element" }
            lappend stack [list $name {} ""]
            if {$close ne "/"} { continue }
        } elseif {[regexp {^</([A-Za-z_][-A-Za-z0-9_.]*)\s*>$} $tag -> name]} {
            if {[llength $stack] == 0} { fail "closing </$name> with no open element" }
            set open [lindex $stack end 0]
            if {$open ne $name} { fail "closing </$name> where <$open> is open" }
        } else {
            fail "unparsed markup '[string range $tag 0 60]'"
        }
        # close the element on top of the stack
        set node [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {[llength [lindex $node 1]] && [string trim [lindex $node 2]] ne ""} {
            fail "element <[lindex $node 0]> mixes text and elements"
        }
        if {[llength $stack] == 0} {
            set root $node
        } else {
            set kids [lindex $stack end 1]
            lset stack end 1 {}
            lappend kids $node
            lset stack end 1 $kids
        }
    }
    if {[llength $stack]} {
        fail "file ends inside <[join [lmap e $stack {lindex $e 0}] {><}]> (truncated)"
    }
    if {$root eq ""} { fail "no root element" }
    return $root
}

# kids: the child elements of node named tag
proc clasp::klayout::kids {node tag} {
    set out {}
    foreach k [lindex $node 1] {
        if {[lindex $k 0] eq $tag} { lappend out $k }
    }
    return $out
}

# one: the single child element named tag (what: where, for the message)
proc clasp::klayout::one {node tag what} {
    set k [kids $node $tag]
    if {[llength $k] != 1} {
        fail "$what holds [llength $k] <$tag> elements, expected 1"
    }
    return [lindex $k 0]
}

proc clasp::klayout::leaf {node tag what} {
    set e [one $node $tag $what]
    if {[llength [lindex $e 1]]} { fail "<$tag> of $what holds elements, expected text" }
    return [string trim [lindex $e 2]]
}

# category_name: an item's category path as KLayout writes it: a plain word,
# or a name in single quotes (with backslash escapes) when it holds a dot.
proc clasp::klayout::category_name {path} {
    if {[regexp {^'((?:[^'\\]|\\.)*)'$} $path -> inner]} {
        return [regsub -all {\\(.)} $inner {\1}]
    }
    return $path
}

# ---- the report ----------------------------------------------------------------

proc clasp::klayout::parse {text {cell ""}} {
    set root [xml_tree $text]
    if {[lindex $root 0] ne "report-database"} {
        fail "root element is <[lindex $root 0]>, not <report-database>"
    }
    set top [leaf $root top-cell "the report"]
    if {$top eq ""} { fail "empty <top-cell>" }
    if {$cell ne "" && $top ne $cell} {
        fail "top cell is '$top', not '$cell'"
    }
    set generator [leaf $root generator "the report"]

    # categories the report defines (one per rule the deck ran)
    set cats [one $root categories "the report"]
    set rules {}
    set count [dict create]
    foreach c [lindex $cats 1] {
        if {[lindex $c 0] ne "category"} { fail "<categories> holds a <[lindex $c 0]> element" }
        set name [leaf $c name "a category"]
        if {$name eq ""} { fail "a category without a name" }
        if {[dict exists $count $name]} { fail "category '$name' defined twice" }
        set sub [kids $c categories]
        if {[llength $sub] > 1 || ([llength $sub] == 1 && [llength [lindex $sub 0 1]])} {
            fail "category '$name' holds sub-categories (the deck writes none)"
        }
        lappend rules $name
        dict set count $name 0
    }

    set cellnames {}
    foreach c [lindex [one $root cells "the report"] 1] {
        if {[lindex $c 0] ne "cell"} { fail "<cells> holds a <[lindex $c 0]> element" }
        lappend cellnames [leaf $c name "a cell"]
    }

    set itemsec [kids $root items]
    if {[llength $itemsec] == 0} { fail "no <items> section (the report is not complete)" }
    if {[llength $itemsec] > 1} { fail "[llength $itemsec] <items> sections, expected 1" }
    set items 0
    foreach it [lindex $itemsec 0 1] {
        if {[lindex $it 0] ne "item"} { fail "<items> holds a <[lindex $it 0]> element" }
        incr items
        set cname [category_name [leaf $it category "item $items"]]
        if {![dict exists $count $cname]} {
            fail "item $items is of category '$cname', which the report does not define"
        }
        set icell [leaf $it cell "item $items"]
        if {$icell ni $cellnames} { fail "item $items is in cell '$icell', which the report does not list" }
        set mult [kids $it multiplicity]
        if {[llength $mult] > 1 || ([llength $mult] == 1 && ![regexp {^[1-9][0-9]*$} [string trim [lindex $mult 0 2]]])} {
            fail "item $items has a bad multiplicity"
        }
        dict incr count $cname
    }

    # the rule groups that must have run, and those that must not
    if {[llength $rules] == 0} {
        fail "no rule category: the deck ran no rule group (it passes silently without -rd feol=1 -rd beol=1 -rd offgrid=1)"
    }
    set g [groups]
    dict for {group spec} [dict get $g required] {
        set miss [lmap r [dict get $spec cats] { expr {[dict exists $count $r] ? [continue] : $r} }]
        if {[llength $miss]} {
            fail "the $group rules did not run (no category [join $miss {, }]; -rd $group=1)"
        }
    }
    dict for {group names} [dict get $g refused] {
        set on [lmap r $names { expr {[dict exists $count $r] ? $r : [continue]} }]
        if {[llength $on]} {
            fail "the $group rules ran (categories [join $on {, }]); CLASP runs them off"
        }
    }

    set hit {}
    foreach r $rules {
        if {[dict get $count $r] > 0} { lappend hit [list $r [dict get $count $r]] }
    }
    return [dict create items $items categories $hit rules $rules top_cell $top generator $generator]
}

# same_file: two paths naming one file (KLayout may write the deck's path as
# given or resolved)
proc clasp::klayout::same_file {a b} {
    if {[file normalize $a] eq [file normalize $b]} { return 1 }
    if {![file exists $a] || ![file exists $b]} { return 0 }
    file stat $a sa
    file stat $b sb
    expr {$sa(dev) == $sb(dev) && $sa(ino) == $sb(ino)}
}

proc clasp::klayout::drc {cell gds outdir} {
    return [run_deck $cell $gds $outdir [switches $cell]]
}

proc clasp::klayout::run_deck {cell gds outdir switches} {
    set klayout [clasp::need_tool klayout]
    set deck [deck]
    set gds [file normalize $gds]
    set outdir [file normalize $outdir]
    if {![file isfile $gds] || [file size $gds] == 0} { clasp::gate_fail "GDS missing or empty: $gds" }
    set f [open $gds rb]
    set head [read $f 4]
    close $f
    # a GDSII stream starts with its HEADER record: length 6, type 0x0002
    if {$head ne "\x00\x06\x00\x02"} { clasp::gate_fail "$gds is not a GDSII file (no HEADER record)" }
    file mkdir $outdir
    set report [file join $outdir klayout-drc.lyrdb]
    set tmp [file join $outdir klayout-drc.tmp[pid].lyrdb]
    file delete -force $tmp
    set log [file join $outdir klayout-drc.log]
    set cmd [list $klayout -b -r $deck -rd input=$gds -rd report=$tmp]
    foreach {k v} $switches { lappend cmd -rd $k=$v }
    set rc [clasp::run_tool $cmd $log $outdir {} 900]
    if {$rc != 0} {
        set what [expr {[file exists $tmp] ? "a report it did not finish" : "no report"}]
        file delete -force $tmp
        clasp::gate_fail "KLayout DRC of $cell exited $rc with $what (see $log)"
    }
    if {![file exists $tmp]} { clasp::gate_fail "KLayout DRC of $cell wrote no report (see $log)" }
    set res [parse [clasp::read_file $tmp] $cell]
    set gen [dict get $res generator]
    if {![regexp {^drc: script='(.*)'$} $gen -> script] || ![same_file $script $deck]} {
        clasp::gate_fail "KLayout DRC report was made by '$gen', not by $deck"
    }
    # the deck logs each group it enters: a report from a run that skipped a
    # group fails above; the log says the same from the other side
    set text [clasp::read_file $log]
    dict for {group spec} [dict get [groups] required] {
        if {![regexp -line "^[dict get $spec log]\\s*\$" $text]} {
            clasp::gate_fail "KLayout DRC log has no '[dict get $spec log]' line: the $group rules did not run (see $log)"
        }
    }
    file rename -force $tmp $report
    dict unset res generator
    dict set res report $report
    dict set res log $log
    dict set res deck $deck
    dict set res switches $switches
    return $res
}

proc clasp::klayout::gate {result} {
    if {![dict exists $result items] || ![regexp {^[0-9]+$} [dict get $result items]]} {
        clasp::gate_fail "KLayout DRC result has no item count"
    }
    set n [dict get $result items]
    if {$n != 0} {
        set cats [expr {[dict exists $result categories] ? [dict get $result categories] : {}}]
        set names [lmap c $cats {format "%s %d" {*}$c}]
        clasp::gate_fail "KLayout DRC: $n items on sky130A_mr.drc ([join $names {; }])"
    }
    return pass
}
