# Magic batch script: the kit's full DRC deck on a saved layout.  Run by
# clasp::drc::run (tcl/drc.tcl) in a Magic process of its own, as
#   magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/sky130A.magicrc drc.tcl
# with the environment variables
#   CLASP_CELL    top cell name (the layout is <cell>.mag)
#   CLASP_MAGDIR  folder that holds the saved .mag files
#   CLASP_REPORT  report file to write
# The layout is loaded from its saved files, never drawn in this process.
#
# Report (one item per line):
#   DRC-CELL <cell>
#   DRC-STYLE <style the check ran with>
#   DRC-BBOX <x1> <y1> <x2> <y2>     (um, bounding box of the loaded cell)
#   DRC-RULE <number of boxes> <rule text from Magic, with the rule name>
#   DRC-BOX <x1> <y1> <x2> <y2>      (um, the boxes of the rule above)
#   DRC-NOTE <text>
#   DRC-COUNT <n>                    (written only after the check completed)
#   DRC-END
# DRC-COUNT is the value `drc list count total` returned after `drc check`
# and `drc catchup`.  On Magic 8.3.629 it returned 0 on a clean cell (and on
# an empty one); should it return an empty string, the count is written as 0
# only when `drc listall why` also returned no rule, and with a DRC-NOTE that
# says so; any other value is written as DRC-COUNT-UNPARSED, and the report
# then has no count line (the caller fails it).
#
# CLASP-MAGIC-DONE is printed last, and only when every command ran; on a Tcl
# error the script prints CLASP-DRC-ERROR and exits 1 without it.

set clasp_rc [catch {
    foreach v {CLASP_CELL CLASP_MAGDIR CLASP_REPORT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            error "environment variable $v is not set"
        }
    }
    set cell   $::env(CLASP_CELL)
    set magdir [file normalize $::env(CLASP_MAGDIR)]
    set report [file normalize $::env(CLASP_REPORT)]
    if {![file exists [file join $magdir $cell.mag]]} {
        error "layout missing: [file join $magdir $cell.mag]"
    }
    addpath $magdir
    load [file join $magdir $cell]
    if {[cellname list self] ne $cell} {
        error "loaded cell is '[cellname list self]', not '$cell'"
    }

    # internal units per micron, to write the boxes in um
    units internal
    box values 0um 0um 1um 1um
    set per_um [lindex [box values] 2]
    if {![string is double -strict $per_um] || $per_um <= 0} {
        error "could not read the internal grid: '$per_um'"
    }

    select top cell
    set bb [box values]
    lassign $bb bx1 by1 bx2 by2
    # a file Magic could not read loads as a new empty cell with a box of
    # one internal unit: a cell under 0.5 um on a side is taken as not read
    if {$bx2 - $bx1 < 0.5*$per_um || $by2 - $by1 < 0.5*$per_um} {
        error "cell $cell loaded empty or unread (bounding box $bb in internal units)"
    }

    drc on
    drc style drc(full)
    set style [drc list style]
    if {$style ne "drc(full)"} { error "DRC style is '$style', not drc(full)" }
    select top cell
    drc check
    drc catchup
    set raw [drc list count total]
    set why [drc listall why]

    set out "# DRC of $cell by layout/drc.tcl in Magic\n"
    append out "DRC-CELL $cell\n"
    append out "DRC-STYLE $style\n"
    append out [format "DRC-BBOX %.3f %.3f %.3f %.3f\n" [expr {double($bx1)/$per_um}] [expr {double($by1)/$per_um}] \
        [expr {double($bx2)/$per_um}] [expr {double($by2)/$per_um}]]
    set nboxes 0
    foreach {rule boxes} $why {
        set rule [string map {"\n" " "} $rule]
        append out "DRC-RULE [llength $boxes] $rule\n"
        foreach b $boxes {
            lassign $b x1 y1 x2 y2
            append out [format "DRC-BOX %.3f %.3f %.3f %.3f\n" \
                [expr {double($x1)/$per_um}] [expr {double($y1)/$per_um}] [expr {double($x2)/$per_um}] [expr {double($y2)/$per_um}]]
            incr nboxes
        }
    }
    if {[regexp {^[0-9]+$} $raw]} {
        append out "DRC-COUNT $raw\n"
    } elseif {$raw eq "" && [llength $why] == 0} {
        append out "DRC-NOTE drc list count total returned nothing and drc listall why no rule\n"
        append out "DRC-COUNT 0\n"
    } else {
        append out "DRC-COUNT-UNPARSED [string map {"\n" " "} $raw]\n"
    }
    append out "DRC-END\n"
    set f [open $report w]
    puts -nonewline $f $out
    close $f
} clasp_err]

if {$clasp_rc} {
    puts "CLASP-DRC-ERROR: $clasp_err"
    exit 1
}
puts CLASP-MAGIC-DONE
quit -noprompt
