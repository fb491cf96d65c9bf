# The PSRR bench (xschem/tb_psrr.sch): 1 V of AC on VDD, 4 pF (row 4's
# load) on VREF in the bench, an AC sweep from 1 Hz to 1 MHz at each supply
# of the project's list (clasp::spec::psrr_supplies) at 27 degC, one ngspice
# process per corner.  PSRR = -20 log10 |v(vref) / v(vdd)| in dB.  Row 4 at
# a corner: the least PSRR at 1 MHz over the supplies; stretch row s5: the
# least PSRR at 1 Hz over the supplies.  (npcvr keeps its own 4 pF inside
# the cell as well.)  ngspice's own .meas at 1 MHz and 1 Hz are kept beside
# the figures for the tests.
#
#   tclsh clasp.tcl bench <rival> psrr ?-corners ...? ?-ppd 10?

namespace eval clasp::bench::psrr {}

proc clasp::bench::psrr::options {} {
    return { {ppd.arg 10 "AC points per decade"} }
}

proc clasp::bench::psrr::params {opts} {
    set ppd [dict get $opts ppd]
    # digits only, no leading zero (Tcl would read 010 as octal 8)
    if {![regexp {^[1-9][0-9]*$} $ppd]} { clasp::usage_error "bad -ppd '$ppd' (a whole number of points per decade)" }
    clasp::number -ppd $ppd 1 1000
    if {[llength $clasp::spec::psrr_supplies] != 3} {
        error "the PSRR bench has three supply slots; clasp::spec::psrr_supplies holds [llength $clasp::spec::psrr_supplies]"
    }
    return [dict create ppd $ppd fstart $clasp::spec::psrr_dc_freq \
        fstop [dict get [clasp::spec::row 4] freq] run " -ppd $ppd"]
}

proc clasp::bench::psrr::run {rival cell dut corners outdir params run} {
    clasp::bench::check_cell $cell $dut
    set jobs {}
    foreach c $corners {
        set p [dict create psrr_ppd [dict get $params ppd] psrr_fstart [dict get $params fstart] \
            psrr_fstop [dict get $params fstop] psrr_fhf [dict get [clasp::spec::row 4] freq] \
            psrr_fdc $clasp::spec::psrr_dc_freq cload [dict get [clasp::spec::row 4] load]]
        set i 0
        foreach v $clasp::spec::psrr_supplies { dict set p psrr_v[incr i] $v }
        lappend jobs [list $c $c [dict create bench.spice ".temp $clasp::spec::psrr_temp\n[clasp::bench::spice_params $p]"]]
    }
    return [clasp::bench::run_per_corner psrr $rival $cell $dut $corners $outdir $params $run $jobs {4 least_hf s5 least_dc}]
}

# read_ac: psrr_<i>.txt (wrdata of v(vref) and v(vdd) over the AC sweep:
# "f re(vref) im(vref) f re(vdd) im(vdd)" a line).  PSRR at each point is
# -20 log10 (|v(vref)| / |v(vdd)|) in dB.  The sweep must hold its points
# and 1 Hz and 1 MHz among them (a missing point fails; it is never read off
# a neighbour).  Returns a dict: dc, ten, hf (PSRR in dB at 1 Hz, 10 Hz and
# 1 MHz) and points.
proc clasp::bench::psrr::read_ac {path params} {
    set fs {}; set ps {}
    set n 0
    foreach r [clasp::bench::read_columns $path 6] {
        incr n
        lassign $r f vr vi f2 dr di
        if {$f != $f2} { clasp::gate_fail "[file tail $path] line $n: two frequency values differ" }
        set mv [expr {hypot($vr, $vi)}]
        set md [expr {hypot($dr, $di)}]
        if {$mv <= 0 || $md <= 0} { clasp::gate_fail "[file tail $path] line $n: a magnitude of zero" }
        lappend fs $f
        lappend ps [psrr_db $mv $md]
    }
    set want [expr {int(round(log10([dict get $params fstop] / double([dict get $params fstart])))) * [dict get $params ppd] + 1}]
    if {[llength $fs] != $want} {
        clasp::gate_fail "[file tail $path]: [llength $fs] points, the AC sweep has $want"
    }
    set out [dict create points [llength $fs]]
    foreach {key f} [list dc $clasp::spec::psrr_dc_freq hf [dict get [clasp::spec::row 4] freq] ten 10.0] {
        set found ""
        foreach a $fs b $ps {
            if {abs($a - $f) <= 1e-6 * $f} { set found $b; break }
        }
        if {$found eq ""} { clasp::gate_fail "[file tail $path]: no point at $f Hz" }
        dict set out $key $found
    }
    return $out
}

# psrr_db: the rejection in dB from the magnitudes of VREF and VDD.
proc clasp::bench::psrr::psrr_db {mag_vref mag_vdd} {
    return [expr {-20.0 * log10($mag_vref / $mag_vdd)}]
}

# corner_figures: one corner: PSRR at 1 Hz, 10 Hz and 1 MHz at each supply,
# the least at 1 MHz and at 1 Hz over the supplies with the supply it is
# at, and ngspice's .meas at 1 MHz and 1 Hz per supply.
proc clasp::bench::psrr::corner_figures {dir code params} {
    set c [file tail $dir]
    set log [clasp::bench::finished $dir $code "corner $c"]
    set meas [clasp::bench::read_meas $log]
    set per [dict create]
    set hf [dict create]
    set dc [dict create]
    set i 0
    foreach v $clasp::spec::psrr_supplies {
        incr i
        set a [read_ac [file join $dir psrr_$i.txt] $params]
        lassign [clasp::bench::need_meas $meas [list "$i psrr_hf" "$i psrr_dc"] "corner $c"] m_hf m_dc
        dict set a meas_hf $m_hf
        dict set a meas_dc $m_dc
        dict set per $v $a
        dict set hf $v [dict get $a hf]
        dict set dc $v [dict get $a dc]
    }
    lassign [clasp::measure::worst $hf min] vhf least_hf
    lassign [clasp::measure::worst $dc min] vdc least_dc
    return [dict create supplies $per least_hf $least_hf least_hf_vdd $vhf \
        least_dc $least_dc least_dc_vdd $vdc]
}

proc clasp::bench::psrr::write_csv {path res} {
    package require csv
    set lines [list "rival,corner,vdd_v,psrr_1hz_db,psrr_10hz_db,psrr_1mhz_db,meas_psrr_1hz_db,meas_psrr_1mhz_db,points,run,date"]
    dict for {c f} [dict get $res figures] {
        dict for {v a} [dict get $f supplies] {
            lappend lines [csv::join [list [dict get $res rival] $c $v \
                [format %.6g [dict get $a dc]] [format %.6g [dict get $a ten]] [format %.6g [dict get $a hf]] \
                [dict get $a meas_dc] [dict get $a meas_hf] [dict get $a points] \
                [dict get $res run] [dict get $res date]]]
        }
    }
    clasp::write_file $path "[join $lines \n]\n"
}

proc clasp::bench::psrr::table_text {res} {
    set out "PSRR bench, [dict get $res rival] ([dict get $res run], [dict get $res date]); 4 pF on VREF, 27 C\n"
    append out [format "%-6s %6s %12s %12s %12s\n" corner VDD "PSRR 1 Hz" "PSRR 10 Hz" "PSRR 1 MHz"]
    dict for {c f} [dict get $res figures] {
        dict for {v a} [dict get $f supplies] {
            append out [format "%-6s %4.2f V %9.2f dB %9.2f dB %9.2f dB\n" $c $v [dict get $a dc] [dict get $a ten] [dict get $a hf]]
        }
    }
    append out [clasp::bench::rows_text $res]
    return $out
}

proc clasp::bench::psrr::table_md {res} {
    set out "# [dict get $res rival] PSRR bench\n\nRun: `[dict get $res run]` on [dict get $res date]; cell [dict get $res cell] of `[file tail [dict get $res dut]]`. 1 V of AC on VDD, 4 pF on VREF, 27 C, at the supplies [join $clasp::spec::psrr_supplies {, }] V (the project's choice, tcl/spec.tcl). PSRR = -20 log10 |VREF/VDD|. Row 4 at a corner is the least PSRR at 1 MHz over the supplies; the stretch row on PSRR at DC the least at 1 Hz.\n\n"
    append out "| corner | VDD (V) | PSRR 1 Hz (dB) | PSRR 10 Hz (dB) | PSRR 1 MHz (dB) |\n|---|---|---|---|---|\n"
    dict for {c f} [dict get $res figures] {
        dict for {v a} [dict get $f supplies] {
            append out [format "| %s | %.2f | %.2f | %.2f | %.2f |\n" $c $v [dict get $a dc] [dict get $a ten] [dict get $a hf]]
        }
    }
    append out "\n[clasp::bench::rows_md $res]"
    return $out
}
