# Magic batch script: reads a GDS file back and writes its top cell and the
# cells below it as .mag files, so that DRC and extraction run on what the
# GDS holds (not on the .mag files the layout script saved).  Run by
# clasp::gds::readback (tcl/gds.tcl), one fresh Magic process, as
#   magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/sky130A.magicrc gds_readback.tcl
# from the output folder.  Its parameters are read from the file
# readback-params.tcl in the current folder (written by the caller, as for
# layout/extract.tcl), which sets the array clasp_readback:
#   cell    name of the top cell to load after the read
#   gds     GDS file to read (the only layout file this process reads)
#   outdir  folder to write the .mag files into
#
# Lines printed for the caller:
#   CLASP-GDS-CELLS <n> <names...>       the cells written (top cell first)
#   CLASP-GDS-BBOX <x1> <y1> <x2> <y2>   um, box of the top cell as loaded
#   CLASP-GDS-READ-DONE                  after the read, before the checks
# The last line is CLASP-MAGIC-DONE, printed only when every command ran; on
# a Tcl error the script prints CLASP-GDS-ERROR and quits without it (Magic
# exits 0 either way).

set clasp_status [catch {
    set params [file join [pwd] readback-params.tcl]
    if {![file exists $params]} { error "parameter file missing: $params" }
    source $params
    foreach v {cell gds outdir} {
        if {![info exists clasp_readback($v)] || $clasp_readback($v) eq ""} { error "parameter $v not set in $params" }
    }
    set cell   $clasp_readback(cell)
    set gds    [file normalize $clasp_readback(gds)]
    set outdir [file normalize $clasp_readback(outdir)]
    if {![file exists $gds]} { error "GDS missing: $gds" }
    file mkdir $outdir
    cd $outdir

    drc off
    gds read $gds
    puts "CLASP-GDS-READ-DONE"
    # a fresh process holds only the cells of this read (and Magic's own
    # empty "(UNNAMED)" cell, which is never written)
    set all [cellname list allcells]
    if {[lsearch -exact $all $cell] < 0} {
        error "the GDS holds no cell '$cell' (cells read: [join [lsearch -all -inline -not -exact $all (UNNAMED)] { }])"
    }
    set tops [cellname list topcells]
    if {[lsearch -exact $tops $cell] < 0} {
        error "cell '$cell' is not a top cell of the GDS (top cells: [join $tops { }])"
    }
    load $cell
    if {[cellname list self] ne $cell} { error "loaded cell is '[cellname list self]', not '$cell'" }

    # internal units per micron, to print the box in um
    units internal
    box values 0um 0um 1um 1um
    set per_um [lindex [box values] 2]
    if {![string is double -strict $per_um] || $per_um <= 0} { error "could not read the internal grid: '$per_um'" }
    select top cell
    lassign [box values] bx1 by1 bx2 by2

    # the top cell and every cell below it, each once, top cell first
    set cells [list $cell]
    set todo [list $cell]
    while {[llength $todo]} {
        set c [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach ch [cellname list children $c] {
            if {[lsearch -exact $cells $ch] < 0} {
                lappend cells $ch
                lappend todo $ch
            }
        }
    }
    writeall force {*}$cells
    foreach c $cells {
        if {![file exists [file join $outdir $c.mag]]} { error "writeall wrote no file for cell $c" }
    }
    puts "CLASP-GDS-CELLS [llength $cells] [join $cells { }]"
    puts [format "CLASP-GDS-BBOX %.3f %.3f %.3f %.3f" [expr {double($bx1)/$per_um}] [expr {double($by1)/$per_um}] \
        [expr {double($bx2)/$per_um}] [expr {double($by2)/$per_um}]]
} clasp_msg]

if {$clasp_status} {
    puts "CLASP-GDS-ERROR: [lindex [split $clasp_msg \n] 0]"
    quit -noprompt
} else {
    puts "CLASP-MAGIC-DONE"
    quit -noprompt
}
