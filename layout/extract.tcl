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
# layout.  The last line printed is CLASP-MAGIC-DONE, and only when every
# command ran; on a Tcl error the script prints CLASP-EXTRACT-ERROR and quits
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
} clasp_msg]

if {$clasp_status} {
    puts "CLASP-EXTRACT-ERROR: [lindex [split $clasp_msg \n] 0]"
    quit -noprompt
} else {
    puts "CLASP-MAGIC-DONE"
    quit -noprompt
}
