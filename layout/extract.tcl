# Magic batch script: one extraction step on a saved layout.  Run by
# clasp::lvs::extract (tcl/lvs.tcl), one Magic process per step, as
#   magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/sky130A.magicrc extract.tcl
# from the work folder of the step.  Its parameters are read from the file
# extract-params.tcl in that folder (written by the caller; environment
# variables are not used because the caller's tclsh may not pass them on),
# which sets the array clasp_extract:
#   cell    top cell name (the layout is <cell>.mag)
#   magdir  folder that holds the saved .mag files
#   mode    lvs: netlist for LVS (ext2spice lvs)
#           pex: flat netlist for simulation with parasitic capacitance
#                (ext2spice cthresh 0), the top cell kept as a .subckt
#                with its ports
#   out     SPICE file to write
# The .ext files go to the current folder (extract path), never beside the
# layout.
# The output of `extract all` and ext2spice stands between the lines
# CLASP-EXTRACT-BEGIN and CLASP-EXTRACT-END; before the end line the script
# prints CLASP-EXTRACT-FEEDBACK <n> (Magic's feedback count after the
# extraction) and has Magic print each entry (`feedback find i` prints
# "Feedback #i: <text>").  In Magic 8.3.629 a label on two unconnected nodes
# is filed there ('Label "VDD" attached to more than one unconnected node:
# <node>', with "npvr: 2 warnings" and "Total of 2 warnings." printed by
# `extract all`); two ports on one node were printed directly ('Warning:
# Ports "VSS" and "VDD" are electrically shorted.').  The caller
# (clasp::lvs::extract_log) reads that part of the log.
# The last line printed is CLASP-MAGIC-DONE, and only when every command ran;
# on a Tcl error the script prints CLASP-EXTRACT-ERROR and quits
# without it, so the caller sees the step as failed (Magic exits 0 either way).

set clasp_status [catch {
    set params [file join [pwd] extract-params.tcl]
    if {![file exists $params]} { error "parameter file missing: $params" }
    source $params
    foreach v {cell magdir mode out} {
        if {![info exists clasp_extract($v)] || $clasp_extract($v) eq ""} { error "parameter $v not set in $params" }
    }
    set cell   $clasp_extract(cell)
    set magdir [file normalize $clasp_extract(magdir)]
    set mode   $clasp_extract(mode)
    set out    [file normalize $clasp_extract(out)]
    if {$mode ni {lvs pex}} { error "unknown extraction mode '$mode'" }
    if {![file exists [file join $magdir $cell.mag]]} { error "layout missing: [file join $magdir $cell.mag]" }

    addpath $magdir
    load [file join $magdir $cell]
    if {[cellname list self] ne $cell} { error "loaded cell is '[cellname list self]', not '$cell'" }
    select top cell
    extract path [pwd]
    puts "CLASP-EXTRACT-BEGIN"
    extract all

    if {$mode eq "lvs"} {
        ext2spice lvs
    } else {
        ext2spice format ngspice
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
    }
    ext2spice -o $out
    if {![file exists $out]} { error "ext2spice wrote no file $out" }
    set nfb [feedback count]
    if {![string is integer -strict $nfb]} { error "feedback count returned '$nfb'" }
    puts "CLASP-EXTRACT-FEEDBACK $nfb"
    for {set i 1} {$i <= $nfb} {incr i} { feedback find $i }
    puts "CLASP-EXTRACT-END"
} clasp_msg]

if {$clasp_status} {
    puts "CLASP-EXTRACT-ERROR: [lindex [split $clasp_msg \n] 0]"
    quit -noprompt
} else {
    puts "CLASP-MAGIC-DONE"
    quit -noprompt
}
