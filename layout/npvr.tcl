# Magic Tcl: draws the npvr cell (resistorless NMOS/PMOS reference with a
# double mirror) for SKY130 and writes npvr.mag (with its device cells) and
# npvr.gds.
#
# Run in batch, one Magic process for this step:
#   CLASP_NETLIST=<LVS netlist of xschem/npvr.sch> CLASP_OUTDIR=<folder> \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/npvr.tcl </dev/null
#
# Nothing here hard-codes a device size or a net: the devices (W, L, m, the
# four terminals) are read from the schematic's LVS netlist at run time.
#
# Drawing:
# - each device is one cell of the kit's generator (sky130::..._01v8, nf 1,
#   m stacked vertically) with the generator's own guard ring: p+ tap ring for
#   an nfet, n+ tap ring in the nwell for a pfet.  The ring's bottom side
#   carries mcon and metal1 (viagb); the gate gets one poly contact on top
#   (topc 1, botc 0) on which this script puts its own mcon and a metal1 pad
#   0.29 wide and 0.23 high.
# - the contact positions are read back from the generated cell (its .mag),
#   not computed, so the routing follows what the generator drew.
# - devices stand in one row, nfets first, then pfets, with matched devices
#   side by side (M1/M2, M3/M4, M7/M8, M5/M6); all cells bottom-aligned.  A
#   device of more than 5 units (m) is drawn as several cells side by side,
#   each a stack of at most 5; a device with L under 0.51 um is never
#   stacked (m cells of one unit side by side), since the gate's metal1 of a
#   stack would pass too close to the drain and source metal1.
# - each drain, gate and source becomes a vertical metal1 column.  A drain or
#   source column stands at least 0.40 um (centre to centre) from the gate
#   column, so that 0.14 um of metal1 spacing is left to the gate pad; on a
#   short device (L under 0.51 um) it is moved out from its contacts and
#   joined to their metal1.  The gate metal1 is checked against the metal1
#   the generator drew (0.14 um apart, or the script stops).  A drain or
#   source column whose net is the body net of its device group (VSS for the nfets, VDD for
#   the pfets) runs down into that group's metal1 rail, which overlaps the
#   bottom side of every guard ring of the group (the body connection).  Every
#   other column runs up to a horizontal metal2 track of its net above the
#   row, with a via1 at the crossing.  A rail net that also has a track gets
#   a metal1 strap from its rail up to its track beside the row.
# - ports: one label per .subckt port, made a port with the index of its
#   place in the .subckt line.
#
# Run with Magic 8.3.629 and netgen 1.5.321 on nf=1 devices with L from 0.15
# to 20 um and W from 0.42 to 20 um (m 1 to 22): 0 errors on drc(full) and
# LVS clean in every size set tried (tests/layout.test keeps some of them);
# larger sizes pass the netlist check but were not tried.
#
# Common centroid, dummies and a cell-level guard ring are not drawn here.
#
# The whole script runs inside catch: on any error it prints
# CLASP-LAYOUT-ERROR and exits 1; CLASP-MAGIC-DONE is printed only after
# everything was written.

set clasp_rc [catch {

    # ---- inputs ---------------------------------------------------------
    foreach v {CLASP_NETLIST CLASP_OUTDIR} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            error "environment variable $v is not set"
        }
    }
    set cellname npvr
    if {[info exists ::env(CLASP_CELL)] && $::env(CLASP_CELL) ne ""} {
        set cellname $::env(CLASP_CELL)
    }
    set netlist [file normalize $::env(CLASP_NETLIST)]
    set outdir  [file normalize $::env(CLASP_OUTDIR)]
    if {![file readable $netlist]} { error "netlist not readable: $netlist" }
    file mkdir $outdir

    # ---- read the LVS netlist ------------------------------------------
    # Returns {ports devices}; devices is a list of dicts
    # {name d g s b type n|p w l m}.
    proc read_netlist {path cell} {
        set f [open $path r]
        set text [read $f]
        close $f
        # join continuation lines
        regsub -all {\n\+} $text { } text
        set ports {}
        set devs {}
        set inside 0
        set found 0
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} { continue }
            set tok [regexp -all -inline {\S+} $line]
            set kw [string tolower [lindex $tok 0]]
            if {$kw eq ".subckt"} {
                if {[string equal -nocase [lindex $tok 1] $cell]} {
                    set inside 1
                    set found 1
                    set ports [lrange $tok 2 end]
                }
                continue
            }
            if {$kw eq ".ends"} { set inside 0; continue }
            if {!$inside} { continue }
            if {![string match -nocase x* $kw]} {
                error "netlist line not understood inside .subckt $cell: $line"
            }
            if {[llength $tok] < 6} { error "netlist device line too short: $line" }
            set model [lindex $tok 5]
            switch -- $model {
                sky130_fd_pr__nfet_01v8 { set type n }
                sky130_fd_pr__pfet_01v8 { set type p }
                default { error "device model '$model' is not drawn by this script: $line" }
            }
            set d [dict create name [lindex $tok 0] d [lindex $tok 1] g [lindex $tok 2] \
                       s [lindex $tok 3] b [lindex $tok 4] type $type]
            set par {}
            foreach kv [lrange $tok 6 end] {
                if {![regexp {^([A-Za-z_]+)=(\S+)$} $kv -> k v]} {
                    error "device parameter not understood: '$kv' in $line"
                }
                dict set par [string tolower $k] $v
            }
            foreach {k lo hi} {w 0.42 100 l 0.15 100 m 1 100 nf 1 1} {
                if {![dict exists $par $k]} { error "device [lindex $tok 0] has no $k" }
                set v [dict get $par $k]
                if {![string is double -strict $v]} {
                    error "device [lindex $tok 0]: $k='$v' is not a number"
                }
                if {$v < $lo || $v > $hi} {
                    error "device [lindex $tok 0]: $k=$v outside what this script draws ($lo..$hi)"
                }
                dict set d $k $v
            }
            foreach k {w l} {
                set v [dict get $d $k]
                if {abs($v*100.0 - round($v*100.0)) > 1e-6} {
                    error "device [lindex $tok 0]: $k=$v is not on the 0.01 um grid"
                }
            }
            if {![string is integer -strict [dict get $d m]]} {
                error "device [lindex $tok 0]: m=[dict get $d m] is not an integer"
            }
            lappend devs $d
        }
        if {!$found} { error "no .subckt $cell in $path" }
        if {[llength $ports] == 0} { error ".subckt $cell has no ports" }
        if {[llength $devs] == 0} { error ".subckt $cell has no devices" }
        return [list $ports $devs]
    }

    lassign [read_netlist $netlist $cellname] ports devs

    # Row order: nfets, then pfets; within each, matched pairs side by side
    # in the order below; a device not in the list follows in netlist order.
    set preferred {XM2 XM1 XM3 XM4 XM8 XM7 XM5 XM6}
    proc order_key {d preferred} {
        set i [lsearch -exact -nocase $preferred [dict get $d name]]
        if {$i < 0} { set i 1000 }
        return $i
    }
    set row {}
    foreach type {n p} {
        set group {}
        set k 0
        foreach d $devs {
            if {[dict get $d type] ne $type} { continue }
            lappend group [list [order_key $d $preferred] [incr k] $d]
        }
        foreach e [lsort -integer -index 0 [lsort -integer -index 1 $group]] {
            lappend row [lindex $e 2]
        }
    }

    # metal1 sizes of this script (um): a column is 0.23 wide (mcon 0.17 +
    # 2 x 0.03); the pad on a gate's mcon is 0.29 wide and 0.23 high (0.06
    # beyond the mcon left and right, 0.03 below and above); metal1 spacing
    # 0.14 (met1.2).
    set colw      0.23
    set padw      0.29
    set padh      0.23
    set m1space   0.14

    # A device of more than mfold units is drawn as several cells side by
    # side (parallel devices, one net each terminal), so that one tall stack
    # does not set the height of the whole row.  In a stack the gate column
    # runs up between the drain and source metal1 of the units above, and
    # the drain and source columns run up past the gate pads of the units
    # below; the generator (nf 1) puts the contacts' metal1 0.03 um from the
    # gate edge (contact 0.06 from the gate, metal1 0.03 around it), so a
    # stack fits only when L/2 + 0.03 >= padw/2 + 0.14, i.e. L >= 0.51 um.
    # A shorter device is drawn as m cells of one unit each.  Each drawn
    # cell is checked below against the shapes the generator drew.
    set parts {}
    foreach d $row {
        set m [dict get $d m]
        set mfold 5
        if {[dict get $d l] / 2.0 + 0.03 < $padw / 2.0 + $m1space - 1e-6} { set mfold 1 }
        set n [expr {($m + $mfold - 1) / $mfold}]
        set inst [string tolower [dict get $d name]]
        for {set i 0} {$i < $n} {incr i} {
            # split m as evenly as possible over the n cells
            set mi [expr {$m / $n + ($i < $m % $n ? 1 : 0)}]
            set part [dict replace $d m $mi inst [expr {$n > 1 ? "${inst}_$i" : $inst}]]
            lappend parts $part
        }
    }

    # body (rail) net of each device type: one net per type
    set railnet [dict create]
    foreach d $row {
        set t [dict get $d type]
        set b [dict get $d b]
        if {[dict exists $railnet $t] && [dict get $railnet $t] ne $b} {
            error "the ${t}fets do not share one body net ([dict get $railnet $t], $b)"
        }
        dict set railnet $t $b
    }
    if {[dict exists $railnet n] && [dict exists $railnet p]
        && [dict get $railnet n] eq [dict get $railnet p]} {
        error "nfet and pfet bodies are on one net"
    }

    # ---- helpers ----------------------------------------------------------
    # all coordinates in microns, rounded to the 0.005 um grid
    proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
    proc bx {x1 y1 x2 y2} {
        box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    }
    proc paintbox {layer x1 y1 x2 y2} {
        bx $x1 $y1 $x2 $y2
        paint $layer
    }

    # read_mag: the rectangles of a saved .mag file, in microns, as a dict
    # layer -> list of {x1 y1 x2 y2}.
    proc read_mag {path} {
        set f [open $path r]
        set text [read $f]
        close $f
        set num 1.0
        set den 1.0
        set lambda_um 0.01   ;# sky130A tech: 1 lambda = 10 nm
        set layers [dict create]
        set layer ""
        foreach line [split $text \n] {
            if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> n dd]} {
                set num $n
                set den $dd
            } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> a b c e]} {
                set s [expr {$lambda_um * $num / $den}]
                dict lappend layers $layer [list [expr {$a*$s}] [expr {$b*$s}] \
                                                 [expr {$c*$s}] [expr {$e*$s}]]
            }
        }
        return $layers
    }
    # m1_near: 1 when two rectangles are apart but closer than s (um) in both
    # x and y (a corner-to-corner gap is judged as a square, the stricter
    # reading of a spacing rule)
    proc m1_near {r1 r2 s} {
        lassign $r1 a1 b1 c1 e1
        lassign $r2 a2 b2 c2 e2
        set dx [expr {max($a1 - $c2, $a2 - $c1)}]
        set dy [expr {max($b1 - $e2, $b2 - $e1)}]
        if {$dx < 1e-6 && $dy < 1e-6} { return 0 }
        return [expr {$dx < $s - 1e-6 && $dy < $s - 1e-6}]
    }
    proc g_rect {r} { return "([join [lmap v $r {format %.3f $v}] {, }])" }
    proc rect_center {r} {
        lassign $r x1 y1 x2 y2
        return [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
    }

    # ---- cell --------------------------------------------------------------
    drc off
    cd $outdir
    foreach f [glob -nocomplain -directory $outdir *.mag] { file delete $f }
    load $cellname -force
    units microns

    set sep_n     0.40   ;# between two nfet cells (bbox to bbox)
    set sep_p     0.00   ;# between two pfet cells: their nwells abut and merge
    set sep_np    1.00   ;# between the nfet and the pfet group (bbox to bbox)
    set via       0.26   ;# via1 as Magic draws it (cut and metal overlap)
    set trackw    0.32   ;# metal2 track width
    set trackp    0.60   ;# metal2 track pitch
    set railbot  -0.60   ;# bottom edge of the metal1 rails

    # place every device cell
    set x 0.0
    set prevtype ""
    set placed {}
    foreach d $parts {
        set name [dict get $d inst]
        set type [dict get $d type]
        set gen [expr {$type eq "n" ? "sky130::sky130_fd_pr__nfet_01v8" : "sky130::sky130_fd_pr__pfet_01v8"}]
        if {$prevtype ne "" } {
            if {$prevtype ne $type} {
                set x [expr {$x + $sep_np}]
            } else {
                set x [expr {$x + ($type eq "n" ? $sep_n : $sep_p)}]
            }
        }
        set prevtype $type
        box values 0um 0um 0um 0um
        magic::gencell $gen $name w [dict get $d w] l [dict get $d l] m [dict get $d m] \
            nf 1 guard 1 glc 1 grc 1 gtc 1 gbc 1 topc 1 botc 0 full_metal 1 \
            viasrc 100 viadrn 100 viagate 0 viagb 100 viagt 0 viagl 0 viagr 0
        select cell $name
        set def [instance list celldef $name]
        if {$def eq ""} { error "the generator made no cell for [dict get $d name]" }
        # move the instance so that its bounding box starts at (x, 0)
        move to [g $x]um 0um
        select cell $name
        lassign [box values] ix1 iy1 ix2 iy2
        if {abs($ix1 - $x) > 0.003 || abs($iy1) > 0.003} {
            error "could not place $name at ($x, 0): box is $ix1 $iy1"
        }
        # read what the generator drew: the cell is saved now (the final
        # writeall saves it again; Magic then logs "writing out-of-date
        # timestamp" for it, which changes nothing in the files)
        writeall force $def
        set mag [read_mag [file join $outdir $def.mag]]
        set all {}
        foreach l [dict keys $mag] { lappend all {*}[dict get $mag $l] }
        set dx1 1e9; set dy1 1e9; set dx2 -1e9; set dy2 -1e9
        foreach r $all {
            lassign $r a b c e
            set dx1 [expr {min($dx1,$a)}]; set dy1 [expr {min($dy1,$b)}]
            set dx2 [expr {max($dx2,$c)}]; set dy2 [expr {max($dy2,$e)}]
        }
        if {abs(($dx2-$dx1) - ($ix2-$ix1)) > 0.003 || abs(($dy2-$dy1) - ($iy2-$iy1)) > 0.003} {
            error "cell $def: saved extent differs from the placed instance"
        }
        # offset from cell coordinates to top coordinates
        set ox [expr {$ix1 - $dx1}]
        set oy [expr {$iy1 - $dy1}]
        set dc [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
        set tc [expr {$type eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
        foreach need [list $dc polycont $tc] {
            if {![dict exists $mag $need]} { error "cell $def has no $need" }
        }
        set m [dict get $d m]
        # diffusion contacts: drain column (west) and source column (east)
        set xs {}
        foreach r [dict get $mag $dc] { lappend xs [lindex [rect_center $r] 0] }
        set xs [lsort -real -unique $xs]
        if {[llength $xs] != 2} { error "cell $def: expected 2 contact columns, found [llength $xs]" }
        lassign $xs xd xsrc
        set dr {}; set sr {}
        foreach r [dict get $mag $dc] {
            lassign $r a b c e
            if {abs([lindex [rect_center $r] 0] - $xd) < 1e-6} { lappend dr [list $b $e] } else { lappend sr [list $b $e] }
        }
        if {[llength $dr] != $m || [llength $sr] != $m} {
            error "cell $def: expected $m drain and source contacts"
        }
        set pcs {}
        foreach r [dict get $mag polycont] { lappend pcs [rect_center $r] }
        if {[llength $pcs] != $m} { error "cell $def: expected $m gate contacts, found [llength $pcs]" }
        set pcs [lsort -real -index 1 $pcs]
        set xg [lindex $pcs 0 0]
        foreach p $pcs {
            if {abs([lindex $p 0] - $xg) > 1e-6} { error "cell $def: gate contacts not in one column" }
        }
        # bottom side of the guard ring (lowest tap contact)
        set tb 1e9
        foreach r [dict get $mag $tc] { set tb [expr {min($tb, [lindex [rect_center $r] 1])}] }
        # the diffusion contacts' metal1 reaches 0.06 beyond the contact
        set dlo 1e9; set dhi -1e9
        foreach p [concat $dr $sr] {
            set dlo [expr {min($dlo, [lindex $p 0] - 0.06)}]
            set dhi [expr {max($dhi, [lindex $p 1] + 0.06)}]
        }
        # the metal1 this script puts on the gate (pads on the gate contacts,
        # and the column from the lowest pad up through the cell) must keep
        # 0.14 um from every metal1 shape the generator drew
        set gm [list [list [expr {$xg-$colw/2}] [expr {[lindex $pcs 0 1]-$padh/2}] \
                           [expr {$xg+$colw/2}] $dy2]]
        foreach p $pcs {
            lassign $p px py
            lappend gm [list [expr {$px-$padw/2}] [expr {$py-$padh/2}] [expr {$px+$padw/2}] [expr {$py+$padh/2}]]
        }
        set genm1 [expr {[dict exists $mag metal1] ? [dict get $mag metal1] : {}}]
        foreach r1 $gm {
            foreach r2 $genm1 {
                if {[m1_near $r1 $r2 $m1space]} {
                    error "cell $def ([dict get $d name], L=[dict get $d l], m=[dict get $d m]): the gate's metal1 [g_rect $r1] comes within $m1space um of the generator's metal1 [g_rect $r2]"
                }
            }
        }
        # drain and source columns: at least padw/2 + 0.14 + colw/2 from
        # the gate column's centre, so that a column passes the gate pad and
        # the gate column's via landing (0.26 wide) with 0.14 um to spare; a
        # short device's column moves out (west for the drain, east for the
        # source) and is joined to the contacts' metal1 over their height
        set cmin [expr {$padw/2 + $m1space + $colw/2}]
        set xdc [expr {min($xd, $xg - $cmin)}]
        set xsc [expr {max($xsrc, $xg + $cmin)}]
        if {$m > 1 && ($xdc != $xd || $xsc != $xsrc)} {
            error "cell $def ([dict get $d name], L=[dict get $d l]): a stack of $m units whose drain or source column would have to move out"
        }
        lappend placed [dict create name $name dev $d type $type \
            x1 $ix1 y1 $iy1 x2 $ix2 y2 $iy2 \
            xd [expr {$xd+$ox}] xs [expr {$xsrc+$ox}] xg [expr {$xg+$ox}] \
            xdc [expr {$xdc+$ox}] xsc [expr {$xsc+$ox}] \
            dlo [expr {$dlo+$oy}] dhi [expr {$dhi+$oy}] \
            gates [lmap p $pcs {expr {[lindex $p 1]+$oy}}] \
            ringbot [expr {$tb+$oy}]]
        set x $ix2
    }
    set rowright $x

    # ---- gate contacts and columns ------------------------------------------
    # columns: list of {net x ylo yhi dir} (dir up: to a track; down: to the rail)
    set columns {}
    set ytop 0.0
    foreach p $placed {
        set ytop [expr {max($ytop, [dict get $p y2])}]
    }
    foreach p $placed {
        set d [dict get $p dev]
        set rail [dict get $railnet [dict get $p type]]
        # mcon on each gate's poly contact, with a metal1 pad padw x padh
        # around it (low, so that it keeps 0.14 um above the drain and
        # source metal1 of a short device)
        foreach yg [dict get $p gates] {
            set xg [dict get $p xg]
            paintbox mcon [expr {$xg-0.085}] [expr {$yg-0.085}] [expr {$xg+0.085}] [expr {$yg+0.085}]
            paintbox m1 [expr {$xg-$padw/2}] [expr {$yg-$padh/2}] [expr {$xg+$padw/2}] [expr {$yg+$padh/2}]
        }
        set glo [expr {[lindex [dict get $p gates] 0] - $padh/2}]
        set ghi [expr {[lindex [dict get $p gates] end] + $padh/2}]
        # a drain or source column moved out from its contacts: metal1 from
        # the column to the contacts' metal1 over the contacts' height
        foreach {xc xk} [list [dict get $p xdc] [dict get $p xd] [dict get $p xsc] [dict get $p xs]] {
            if {abs($xc - $xk) > 1e-6} {
                paintbox m1 [expr {min($xc,$xk)-$colw/2}] [dict get $p dlo] \
                            [expr {max($xc,$xk)+$colw/2}] [dict get $p dhi]
            }
        }
        foreach {term xkey lo hi} [list d xdc [dict get $p dlo] [dict get $p dhi] \
                                         g xg $glo $ghi \
                                         s xsc [dict get $p dlo] [dict get $p dhi]] {
            set net [dict get $d $term]
            set dir [expr {($net eq $rail && $term ne "g") ? "down" : "up"}]
            lappend columns [dict create net $net x [dict get $p $xkey] lo $lo hi $hi \
                                 dir $dir dev [dict get $p name] term $term]
        }
    }

    # ---- tracks ---------------------------------------------------------------
    set tracknets {}
    foreach c $columns {
        if {[dict get $c dir] eq "up" && [dict get $c net] ni $tracknets} {
            lappend tracknets [dict get $c net]
        }
    }
    set firsttrack [expr {$ytop + 0.40 + $trackw/2.0}]
    set tracky [dict create]
    set i 0
    foreach net $tracknets {
        dict set tracky $net [expr {$firsttrack + $i*$trackp}]
        incr i
    }

    # ---- rails and straps -----------------------------------------------------
    # one metal1 rail per device group, over the bottom sides of its rings
    set rails [dict create]
    foreach type {n p} {
        set grp {}
        foreach p $placed { if {[dict get $p type] eq $type} { lappend grp $p } }
        if {[llength $grp] == 0} { continue }
        set rx1 [expr {[dict get [lindex $grp 0] x1] + 0.18}]
        set rx2 [expr {[dict get [lindex $grp end] x2] - 0.18}]
        set rtop -1e9
        foreach p $grp { set rtop [expr {max($rtop, [dict get $p ringbot] + 0.115)}] }
        set net [dict get $railnet $type]
        # a rail net that also has a track: strap beside the row
        if {[dict exists $tracky $net]} {
            if {$type eq "n"} {
                set sx [expr {[dict get [lindex $grp 0] x1] - 0.50 - $colw/2.0}]
                set rx1 [expr {$sx - $colw/2.0}]
            } else {
                set sx [expr {[dict get [lindex $grp end] x2] + 0.50 + $colw/2.0}]
                set rx2 [expr {$sx + $colw/2.0}]
            }
            lappend columns [dict create net $net x $sx lo $railbot hi $rtop \
                                 dir up dev strap term strap]
        }
        paintbox m1 $rx1 $railbot $rx2 $rtop
        dict set rails $net [list $rx1 $railbot $rx2 $rtop]
    }

    # ---- draw the columns, vias and tracks ------------------------------------
    set trackx [dict create]
    foreach c $columns {
        set cx [dict get $c x]
        set net [dict get $c net]
        if {[dict get $c dir] eq "down"} {
            paintbox m1 [expr {$cx-$colw/2}] $railbot [expr {$cx+$colw/2}] [dict get $c hi]
            continue
        }
        set ty [dict get $tracky $net]
        paintbox m1 [expr {$cx-$colw/2}] [dict get $c lo] [expr {$cx+$colw/2}] [expr {$ty+$via/2+0.03}]
        paintbox via1 [expr {$cx-$via/2}] [expr {$ty-$via/2}] [expr {$cx+$via/2}] [expr {$ty+$via/2}]
        # metal1 landing: 0.03 beyond the via on both ends of one axis
        paintbox m1 [expr {$cx-$via/2}] [expr {$ty-$via/2-0.03}] [expr {$cx+$via/2}] [expr {$ty+$via/2+0.03}]
        dict lappend trackx $net $cx
    }
    # neighbouring columns of one device on one net: join their via landings
    # in metal1 so that no narrow metal1 gap is left between them
    foreach c1 $columns {
        foreach c2 $columns {
            if {[dict get $c1 dir] ne "up" || [dict get $c2 dir] ne "up"} { continue }
            if {[dict get $c1 dev] ne [dict get $c2 dev] || [dict get $c1 net] ne [dict get $c2 net]} { continue }
            set xa [dict get $c1 x]; set xb [dict get $c2 x]
            if {$xa >= $xb} { continue }
            set ty [dict get $tracky [dict get $c1 net]]
            paintbox m1 $xa [expr {$ty-$via/2-0.03}] $xb [expr {$ty+$via/2+0.03}]
        }
    }
    foreach net $tracknets {
        set xs [lsort -real [dict get $trackx $net]]
        set ty [dict get $tracky $net]
        paintbox m2 [expr {[lindex $xs 0]-$via/2-0.10}] [expr {$ty-$trackw/2}] \
                    [expr {[lindex $xs end]+$via/2+0.10}] [expr {$ty+$trackw/2}]
    }

    # ---- ports ------------------------------------------------------------------
    select top cell
    set idx 0
    foreach port $ports {
        incr idx
        if {[dict exists $rails $port]} {
            lassign [dict get $rails $port] x1 y1 x2 y2
            set lx [expr {($x1+$x2)/2.0}]
            set ly [expr {($y1+$y2)/2.0}]
            set layer metal1
        } elseif {[dict exists $tracky $port]} {
            set xs [lsort -real [dict get $trackx $port]]
            set lx [expr {([lindex $xs 0]+[lindex $xs end])/2.0}]
            set ly [dict get $tracky $port]
            set layer metal2
        } else {
            error "port $port has no rail or track to carry its label"
        }
        bx [expr {$lx-0.05}] [expr {$ly-0.05}] [expr {$lx+0.05}] [expr {$ly+0.05}]
        label $port c $layer
        select top cell
        bx [expr {$lx-0.05}] [expr {$ly-0.05}] [expr {$lx+0.05}] [expr {$ly+0.05}]
        port make $idx
        if {$port eq [dict get $railnet p]} {
            port use power
        } elseif {[dict exists $railnet n] && $port eq [dict get $railnet n]} {
            port use ground
        } else {
            port use signal
        }
        port class inout
    }

    # ---- write --------------------------------------------------------------------
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    writeall force $cellname {*}[cellname list children $cellname]
    gds write [file join $outdir $cellname.gds]
    puts [format "CLASP-LAYOUT-BBOX %.3f %.3f %.3f %.3f" $bx1 $by1 $bx2 $by2]
} clasp_err]

if {$clasp_rc} {
    puts "CLASP-LAYOUT-ERROR: $clasp_err"
    puts $::errorInfo
    exit 1
}
puts CLASP-MAGIC-DONE
quit -noprompt
