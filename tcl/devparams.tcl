# Device parameters from the kit, for the hand analysis of `size`.
#
# Each device geometry of a rival (type nfet|pfet, W, L; one unit, nf 1,
# m 1) is swept alone in ngspice on the kit's combined model library at one
# corner (one process, one model load, one thread per corner), at the three
# temperatures of `temps` (the two ends of the specification's range and the
# nominal 27 degC) and at the source-body voltages of `vsb_grid`:
#   - transfer: drain tied to gate (a diode, as the stacked devices of the
#     three rivals are), V_GS from 0 to 1.8 V in steps of vgs_step;
#   - output: V_GS held at each value of vgs_out, V_DS swept 0.05..1.8 V, at
#     27 degC and V_SB 0, for the drain conductance (Early voltage).
# The sweep data are cached per corner and geometry in the build folder
# (<build>/size/params/<corner>/<geometry>.txt) and read back on later runs.
#
# From a transfer curve (pure procedures, tested on curves made by hand):
#   local n at a current I: 1 / (V_T * dlnI/dV_GS) at the point of the curve
#       that carries I (the weak-inversion slope factor where the device
#       works);
#   n (subthreshold slope factor of the geometry): the least local n over the
#       weak-inversion points of the curve (V_GS at least 5 V_T, so that the
#       diode's V_DS saturates the current to within 1 %, and the channel
#       current at least 10 times the junction leakage at that voltage,
#       taken from a second unit held off with its drain on the same
#       voltage);
#   specific current Ispec: the current at which the local n has risen to
#       n / 0.618 (inversion coefficient 1 in the EKV interpolation
#       gm n V_T / I = 1 / (0.5 + sqrt(0.25 + IC)));
#   threshold voltage Vth at a current I: V_GS(I) - n_loc V_T ln(I / Ispec),
#       so that the weak-inversion law I = Ispec exp((V_GS - Vth)/(n V_T))
#       holds at I with the local slope: the law the thesis writes as
#       I = I_S P exp((V_GS - V_th)/(n V_T)), with I_S P = Ispec.
# A curve without a weak-inversion region (no point meets the conditions
# above, with a local n within 20 % of the least, over a decade of
# current, or the local n never rises to
# n / 0.618 within the sweep) fails: it is never read as a parameter.

namespace eval clasp::devparams {
    variable temps    {-40 27 125}
    variable vsb_grid {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
    variable vgs_step 0.01
    variable vgs_out  {0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8}
    variable vds_out  {0.05 1.8 0.05}
    # Boltzmann constant over the electron charge, V/K
    variable k_q 8.617333262e-5
    variable ic1_ratio 0.618034
}

proc clasp::devparams::vt {tc} {
    variable k_q
    return [expr {$k_q * ($tc + 273.15)}]
}

# geometry key: "nfet_w27_l0.5" (W and L in um, as written in the netlist)
proc clasp::devparams::key {type w l} {
    if {$type ni {nfet pfet}} { error "devparams: bad device type '$type'" }
    return "${type}_w[format %g $w]_l[format %g $l]"
}

proc clasp::devparams::model {type} {
    return [dict get {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8} $type]
}

# The diffusion areas and perimeters xschem writes for an nf 1 device of the
# kit (xschem/*.sch instances take the kit symbol's defaults).
proc clasp::devparams::junction_params {w} {
    set a [expr {$w * 0.29}]
    set p [expr {2 * ($w + 0.29)}]
    return "ad=[format %.6g $a] as=[format %.6g $a] pd=[format %.6g $p] ps=[format %.6g $p] nrd=[format %.6g [expr {0.29 / $w}]] nrs=[format %.6g [expr {0.29 / $w}]] sa=0 sb=0 sd=0"
}

# deck: the ngspice deck that sweeps every geometry of geoms (a list of
# {type w l}) at one model-library section.  Files written by ngspice:
#   tr_<type>_<T index>_<vsb index>.txt  (transfer: per device, vgs id)
#   out_<type>.txt                          (output, nested vds inside vgs)
proc clasp::devparams::deck {geoms section} {
    variable temps
    variable vsb_grid
    variable vgs_step
    variable vgs_out
    variable vds_out
    set d "* CLASP size: sweeps of single devices, section $section\n"
    append d [clasp::model_lines $section]
    append d "Vsn sn 0 0\nVgn gn sn 0\nVsp sp 0 0\nVgp sp gp 0\n"
    append d "Vgon gon 0 0\nVdon don 0 0\nVgop 0 gop 0\nVdop 0 dop 0\n"
    set byType [dict create nfet {} pfet {}]
    set i 0
    foreach g $geoms {
        lassign $g type w l
        set m [model $type]
        set jp [junction_params $w]
        # X<i>: the unit as a diode; Xf<i>: the same unit held off (gate on
        # source) with its drain on the diode's voltage, whose current (the
        # junction leakage at that voltage) is taken off the diode's
        if {$type eq "nfet"} {
            append d "Vd$i gn d$i 0\nX$i d$i gn sn 0 $m W=$w L=$l nf=1 m=1 $jp\n"
            append d "Vf$i gn f$i 0\nXf$i f$i sn sn 0 $m W=$w L=$l nf=1 m=1 $jp\n"
            append d "Vo$i don od$i 0\nXo$i od$i gon 0 0 $m W=$w L=$l nf=1 m=1 $jp\n"
        } else {
            append d "Vd$i d$i gp 0\nX$i d$i gp sp 0 $m W=$w L=$l nf=1 m=1 $jp\n"
            append d "Vf$i f$i gp 0\nXf$i f$i sp sp 0 $m W=$w L=$l nf=1 m=1 $jp\n"
            append d "Vo$i od$i dop 0\nXo$i od$i gop 0 0 $m W=$w L=$l nf=1 m=1 $jp\n"
        }
        dict lappend byType $type $i
        incr i
    }
    append d ".control\n"
    foreach type {nfet pfet} {
        set idx [dict get $byType $type]
        if {[llength $idx] == 0} continue
        set vecs [join [lmap j $idx { string cat "i(vd$j) i(vf$j)" }] " "]
        set src [expr {$type eq "nfet" ? "vgn" : "vgp"}]
        set ti 0
        foreach t $temps {
            append d "option temp=$t\n"
            set vi 0
            foreach vsb $vsb_grid {
                if {$type eq "nfet"} {
                    append d "alter vsn dc=$vsb\n"
                } else {
                    append d "alter vsp dc=[expr {-$vsb}]\n"
                }
                append d "dc $src 0 1.8 $vgs_step\nwrdata tr_${type}_${ti}_${vi}.txt $vecs\n"
                incr vi
            }
            append d "alter vsn dc=0\nalter vsp dc=0\n"
            incr ti
        }
        append d "option temp=27\n"
        lassign $vds_out a b s
        set ovecs [join [lmap j $idx { string cat "i(vo$j)" }] " "]
        set dsrc [expr {$type eq "nfet" ? "vdon" : "vdop"}]
        set gsrc [expr {$type eq "nfet" ? "vgon" : "vgop"}]
        append d "dc $dsrc $a $b $s $gsrc [lindex $vgs_out 0] [lindex $vgs_out end] [format %g [expr {[lindex $vgs_out 1] - [lindex $vgs_out 0]}]]\n"
        append d "wrdata out_${type}.txt $ovecs\n"
    }
    append d "echo CLASP-DEVICES-DONE\n.endc\n.end\n"
    return $d
}

# channel_curve: the diode's curve with the held-off unit's current at the
# same voltage taken off: a list of {vgs id leak}.
proc clasp::devparams::channel_curve {on off} {
    set out {}
    foreach a $on b $off {
        lassign $a v i
        lassign $b v2 leak
        lappend out [list $v [expr {$i - $leak}] $leak]
    }
    return $out
}

# read_columns: a wrdata file of n vectors (2n columns); returns a list of n
# lists of {x y} pairs.  Every line must parse; the line count must be npts.
proc clasp::devparams::read_columns {path n npts} {
    set text [clasp::read_file $path]
    set out [lrepeat $n {}]
    set k 0
    foreach line [split [string trim $text] \n] {
        incr k
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 * $n} {
            clasp::gate_fail "[file tail $path] line $k: unparsed line '$line'"
        }
        foreach v $f {
            if {![string is double -strict $v] || [string match -nocase *nan* $v]} {
                clasp::gate_fail "[file tail $path] line $k: unparsed value '$v'"
            }
        }
        for {set j 0} {$j < $n} {incr j} {
            set col [lindex $out $j]
            lappend col [list [lindex $f [expr {2*$j}]] [expr {abs([lindex $f [expr {2*$j+1}]])}]]
            lset out $j $col
        }
    }
    if {$k != $npts} { clasp::gate_fail "[file tail $path]: $k points, the sweep has $npts" }
    return $out
}

proc clasp::devparams::npoints {a b s} {
    return [expr {int(round(($b - $a) / double($s))) + 1}]
}

# extract: device sweeps of every geometry of geoms at one corner, through
# the cache folder cachedir (one file per geometry).  Returns a dict
# key -> {type w l transfer {Tindex {vsbindex curve}} output {vgs curve}}.
proc clasp::devparams::extract {geoms corner cachedir} {
    variable temps
    variable vsb_grid
    variable vgs_step
    variable vgs_out
    variable vds_out
    file mkdir $cachedir
    set result [dict create]
    set todo {}
    foreach g [lsort -unique $geoms] {
        lassign $g type w l
        set k [key $type $w $l]
        set f [file join $cachedir $k.txt]
        if {[file exists $f] && ![catch {read_cache $f} data]} {
            dict set result $k $data
        } else {
            lappend todo $g
        }
    }
    if {[llength $todo] == 0} { return $result }
    set ngspice [clasp::need_tool ngspice]
    set run [file join $cachedir run[pid]]
    file delete -force $run
    file mkdir $run
    clasp::write_file [file join $run devices.cir] [deck $todo $corner]
    clasp::spiceinit $run
    set code [clasp::run_tool [list $ngspice -b devices.cir] [file join $run ngspice.log] $run {} 600]
    set log [clasp::read_file [file join $run ngspice.log]]
    if {$code != 0 || ![string match *CLASP-DEVICES-DONE* $log]} {
        clasp::gate_fail "device sweeps at $corner did not finish (exit $code, see [file join $run ngspice.log])"
    }
    set ntr [npoints 0 1.8 $vgs_step]
    lassign $vds_out a b s
    set nds [npoints $a $b $s]
    foreach type {nfet pfet} {
        set idx {}
        set i 0
        foreach g $todo { if {[lindex $g 0] eq $type} { lappend idx $i }; incr i }
        if {[llength $idx] == 0} continue
        set n [llength $idx]
        set tr [dict create]
        for {set ti 0} {$ti < [llength $temps]} {incr ti} {
            for {set vi 0} {$vi < [llength $vsb_grid]} {incr vi} {
                set cols [read_columns [file join $run tr_${type}_${ti}_${vi}.txt] [expr {2 * $n}] $ntr]
                foreach j $idx {on off} $cols { dict set tr $j $ti $vi [channel_curve $on $off] }
            }
        }
        set cols [read_columns [file join $run out_${type}.txt] $n [expr {$nds * [llength $vgs_out]}]]
        foreach j $idx col $cols {
            set out [dict create]
            set gi 0
            foreach vg $vgs_out {
                dict set out $vg [lrange $col [expr {$gi * $nds}] [expr {($gi + 1) * $nds - 1}]]
                incr gi
            }
            lassign [lindex $todo $j] type w l
            set data [dict create type $type w $w l $l transfer [dict get $tr $j] output $out]
            set k [key $type $w $l]
            write_cache [file join $cachedir $k.txt] $data
            dict set result $k $data
        }
    }
    file delete -force $run
    return $result
}

proc clasp::devparams::write_cache {path data} {
    variable temps
    variable vsb_grid
    set hdr [list clasp-device-sweeps 1 temps $temps vsb $vsb_grid]
    clasp::write_file $path "$hdr\n$data\n"
}

proc clasp::devparams::read_cache {path} {
    variable temps
    variable vsb_grid
    set f [open $path r]
    set hdr [gets $f]
    set data [read $f]
    close $f
    if {$hdr ne [list clasp-device-sweeps 1 temps $temps vsb $vsb_grid]} { error "stale cache" }
    if {[catch {dict size $data}] || ![dict exists $data transfer] || ![dict exists $data output]} {
        error "garbled cache"
    }
    return $data
}

# ---- parameters from one transfer curve ---------------------------------------
# curve: list of {vgs id ?leak?} in any order of vgs, id the channel
# current (magnitude) and leak the junction leakage taken off it.

# local_slopes: list of {vgs id n_local} at the inner points of a curve
# (central difference of ln id); points with id <= 0 are skipped.
proc clasp::devparams::local_slopes {curve tc} {
    set vt [vt $tc]
    set out {}
    set curve [lsort -real -index 0 $curve]
    for {set i 1} {$i < [llength $curve] - 1} {incr i} {
        lassign [lindex $curve [expr {$i-1}]] v0 i0
        lassign [lindex $curve $i] v i1 leak
        lassign [lindex $curve [expr {$i+1}]] v2 i2
        if {$i0 <= 0 || $i1 <= 0 || $i2 <= 0 || $v2 <= $v0} continue
        # a point whose channel current is within a factor 10 of the
        # junction leakage at its voltage is not read
        if {$leak ne "" && $i1 < 10 * $leak} continue
        set s [expr {(log($i2) - log($i0)) / ($v2 - $v0)}]
        if {$s <= 0} continue
        lappend out [list $v $i1 [expr {1.0 / ($vt * $s)}]]
    }
    return $out
}

# summary: {n Ispec vth_ekv wi_lo wi_hi} of one curve at temperature tc
# (degC): the subthreshold slope factor, the specific current, the threshold
# voltage where the weak-inversion asymptote reaches Ispec, and the current
# range of the weak-inversion region.  what names the curve in errors.
proc clasp::devparams::summary {curve tc what} {
    variable ic1_ratio
    if {[llength $curve] < 10} { clasp::gate_fail "$what: device sweep has [llength $curve] points" }
    set vt [vt $tc]
    set pts [local_slopes $curve $tc]
    set wi {}
    foreach p $pts {
        lassign $p v i n
        if {$v >= 5 * $vt && $n >= 1.0} { lappend wi $p }
    }
    if {[llength $wi] == 0} { clasp::gate_fail "$what: device sweep has no weak-inversion region" }
    set best [lindex [lsort -real -index 2 $wi] 0]
    lassign $best vp ip nmin
    # the weak-inversion region: points within 20 % of the least n
    set lo ""; set hi ""
    foreach p $wi {
        lassign $p v i n
        if {$n <= 1.2 * $nmin} {
            if {$lo eq "" || $i < $lo} { set lo $i }
            if {$hi eq "" || $i > $hi} { set hi $i }
        }
    }
    if {$hi / $lo < 10} {
        clasp::gate_fail "$what: device sweep has no weak-inversion region (a slope factor within 20 % of the least, [format %.3f $nmin], holds over a current ratio of [format %.2g [expr {$hi/$lo}]], under a decade)"
    }
    # specific current: first point above the least-n point where the local
    # n reaches nmin / ic1_ratio (interpolated)
    set ispec ""
    set prev ""
    foreach p $pts {
        lassign $p v i n
        if {$v <= $vp} { set prev $p; continue }
        if {$n >= $nmin / $ic1_ratio} {
            if {$prev eq ""} { set ispec $i; break }
            lassign $prev pv pi pn
            set target [expr {$nmin / $ic1_ratio}]
            set f [expr {($target - $pn) / double($n - $pn)}]
            set ispec [expr {exp(log($pi) + $f * (log($i) - log($pi)))}]
            break
        }
        set prev $p
    }
    if {$ispec eq ""} {
        clasp::gate_fail "$what: device sweep never reaches moderate inversion (no specific current within the sweep)"
    }
    set vth [expr {$vp + $nmin * $vt * log($ispec / $ip)}]
    return [dict create n $nmin ispec $ispec vth $vth wi_lo $lo wi_hi $hi]
}

# at_current: the device at current cur on one curve: dict vgs n (local)
# vth (so that the weak-inversion law with Ispec and the local n holds at
# cur) ispec nsub (the summary's least n).  The current must lie between the
# curve's weak-inversion floor and its specific current times 10 (strong
# inversion is not a weak-inversion operating point).
proc clasp::devparams::at_current {curve tc cur what {ispec ""} {s ""} {pts ""}} {
    if {$s eq ""} { set s [summary $curve $tc $what] }
    set ispec_own [dict get $s ispec]
    if {$ispec eq ""} { set ispec $ispec_own }
    if {$pts eq ""} { set pts [local_slopes $curve $tc] }
    if {$cur <= 0} { clasp::gate_fail "$what: operating current $cur is not positive" }
    if {$cur > 10 * $ispec_own} {
        clasp::gate_fail "$what: operating current [format %.3g $cur] A is over ten times the specific current [format %.3g $ispec_own] A (strong inversion)"
    }
    set vt [vt $tc]
    # first point whose current reaches cur, interpolated in ln(id)
    set prev ""
    foreach p $pts {
        lassign $p v i n
        if {$i >= $cur && $v >= 5 * $vt} {
            if {$prev eq "" || [lindex $prev 1] > $cur} {
                set vgs $v; set nl $n
            } else {
                lassign $prev pv pi pn
                set f [expr {(log($cur) - log($pi)) / (log($i) - log($pi))}]
                set vgs [expr {$pv + $f * ($v - $pv)}]
                set nl [expr {$pn + $f * ($n - $pn)}]
            }
            set vth [expr {$vgs - $nl * $vt * log($cur / $ispec)}]
            return [dict create vgs $vgs n $nl vth $vth ispec $ispec nsub [dict get $s n]]
        }
        set prev $p
    }
    clasp::gate_fail "$what: the sweep never carries [format %.3g $cur] A"
}

# ---- memoised reading of the cached curves ------------------------------------------
# Each curve is read once per process: summary and slopes are kept by
# geometry, temperature index and vsb index.
namespace eval clasp::devparams { variable memo; array set memo {} }

proc clasp::devparams::memo_key {data ti j} {
    return "[dict get $data type]_[dict get $data w]_[dict get $data l],$ti,$j"
}

proc clasp::devparams::curve {data ti j} {
    return [dict get $data transfer $ti $j]
}

proc clasp::devparams::summary_of {data ti j what} {
    variable memo
    variable temps
    set k "s,[memo_key $data $ti $j]"
    if {![info exists memo($k)]} {
        set memo($k) [summary [curve $data $ti $j] [lindex $temps $ti] $what]
    }
    return $memo($k)
}

proc clasp::devparams::slopes_of {data ti j} {
    variable memo
    variable temps
    set k "l,[memo_key $data $ti $j]"
    if {![info exists memo($k)]} {
        set memo($k) [local_slopes [curve $data $ti $j] [lindex $temps $ti]]
    }
    return $memo($k)
}

# ---- the device at an operating point -------------------------------------------
# op: a device of geometry data (from extract) at temperature index ti,
# source-body voltage vsb and current cur (of one unit): dict vgs n vth ispec
# nsub, each interpolated linearly between the two vsb grid points around
# vsb.
proc clasp::devparams::op {data ti vsb cur what {ispec ""}} {
    variable temps
    variable vsb_grid
    set tc [lindex $temps $ti]
    lassign [grid $vsb $what] j k f
    set va [lindex $vsb_grid $j]
    set vb [lindex $vsb_grid $k]
    set wa "$what (V_SB $va V, $tc C)"
    set wb "$what (V_SB $vb V, $tc C)"
    set a [at_current {} $tc $cur $wa $ispec [summary_of $data $ti $j $wa] [slopes_of $data $ti $j]]
    set b [at_current {} $tc $cur $wb $ispec [summary_of $data $ti $k $wb] [slopes_of $data $ti $k]]
    set out [dict create]
    foreach key {vgs n vth nsub} {
        dict set out $key [expr {[dict get $a $key] + $f * ([dict get $b $key] - [dict get $a $key])}]
    }
    dict set out ispec [expr {exp(log([dict get $a ispec]) + $f * (log([dict get $b ispec]) - log([dict get $a ispec])))}]
    return $out
}

# grid: the two vsb grid indices around vsb and the weight of the upper one.
proc clasp::devparams::grid {vsb what} {
    variable vsb_grid
    if {$vsb < 0} { set vsb 0.0 }
    set last [lindex $vsb_grid end]
    if {$vsb > $last} {
        clasp::gate_fail "$what: source-body voltage [format %.3f $vsb] V is outside the swept 0..$last V"
    }
    set j 0
    while {$j < [llength $vsb_grid] - 2 && [lindex $vsb_grid [expr {$j+1}]] < $vsb} { incr j }
    set va [lindex $vsb_grid $j]
    set vb [lindex $vsb_grid [expr {$j+1}]]
    return [list $j [expr {$j+1}] [expr {($vsb - $va) / double($vb - $va)}]]
}

# ispec_at: the specific current of a unit at 27 degC and source-body
# voltage vsb (interpolated in its logarithm): the thesis's I_S P, held at
# its nominal value over temperature as the thesis holds I_S.
proc clasp::devparams::ispec_at {data vsb what} {
    variable temps
    set ti [lsearch -exact $temps 27]
    lassign [grid $vsb $what] j k f
    set a [dict get [summary_of $data $ti $j "$what (27 C)"] ispec]
    set b [dict get [summary_of $data $ti $k "$what (27 C)"] ispec]
    return [expr {exp(log($a) + $f * (log($b) - log($a)))}]
}

# readable: {lo hi} the currents of a unit at temperature index ti and vsb
# that at_current can read on both grid curves around vsb: from the first
# weak-inversion point (V_GS at least 5 V_T, channel current at least 10
# times the leakage) to ten times the specific current or the sweep's end.
proc clasp::devparams::readable {data ti vsb what} {
    variable temps
    set tc [lindex $temps $ti]
    lassign [grid $vsb $what] j k f
    set vt [vt $tc]
    set lo 0.0
    set hi Inf
    foreach g [list $j $k] {
        set s [summary_of $data $ti $g $what]
        set pts [slopes_of $data $ti $g]
        set first ""
        foreach p $pts { if {[lindex $p 0] >= 5 * $vt} { set first [lindex $p 1]; break } }
        if {$first eq ""} { clasp::gate_fail "$what: no readable point in the sweep" }
        set lo [expr {max($lo, $first * 1.01)}]
        set hi [expr {min($hi, 10 * [dict get $s ispec], [lindex $pts end 1] * 0.99)}]
    }
    return [list $lo $hi]
}

# ---- passives ---------------------------------------------------------------------
# passives: items {name res model l mult} or {name cap model w l mult}; one
# ngspice run at one corner: each resistor alone across 1 V at the three
# temperatures (r: dict Tindex -> ohms), each capacitor alone at 1 kHz
# (c: farads).  Returns dict name -> {r {...}} or {c value}.
proc clasp::devparams::passives {items corner dir} {
    variable temps
    file mkdir $dir
    set key [string map {" " _ "{" "" "}" ""} [join [lsort $items] ,]]
    set cache [file join $dir passives2-[binary encode hex [string range $key 0 180]].txt]
    if {[file exists $cache] && ![catch {clasp::read_file $cache} text] && ![catch {dict size $text}]} {
        return $text
    }
    set out [dict create]
    set libs combined
    foreach it $items { if {[lindex $it 1] eq "res"} { set libs {combined ngspice}; break } }
    foreach lib $libs {
        set log [passives_run $items $corner $dir $lib]
        set i 0
        foreach it $items {
            set name [lindex $it 0]
            if {[lindex $it 1] eq "res"} {
                set key [expr {$lib eq "combined" ? "r" : "r_ngspice"}]
                for {set ti 0} {$ti < [llength $temps]} {incr ti} {
                    if {![regexp -line "^CLASP-R $i $ti (\\S+)\\s*\$" $log -> cur] || ![string is double -strict $cur] || $cur == 0} {
                        clasp::gate_fail "passive devices at $corner ($lib library): no current through $name at [lindex $temps $ti] C"
                    }
                    dict set out $name $key $ti [expr {1.0 / abs($cur)}]
                }
            } elseif {$lib eq "combined"} {
                if {![regexp -line "^CLASP-C $i (\\S+)\\s*\$" $log -> cur] || ![string is double -strict $cur] || $cur == 0} {
                    clasp::gate_fail "passive devices at $corner: no current through $name at 1 kHz"
                }
                dict set out $name c [expr {$cur / (2 * acos(-1) * 1000.0)}]
            }
            incr i
        }
    }
    clasp::write_file $cache $out
    return $out
}

# passives_run: one ngspice run of the passives alone with the kit's library
# lib (combined, or ngspice for the resistors only); returns the log.
proc clasp::devparams::passives_run {items corner dir lib} {
    variable temps
    set d "* CLASP size: passives alone, section $corner of the $lib library\n"
    append d [clasp::model_lines $corner $lib]
    set i 0
    foreach it $items {
        set kind [lindex $it 1]
        if {$kind eq "res"} {
            lassign $it name kind model l mult
            append d "Vr$i r$i 0 dc 1\nXr$i r$i 0 0 $model L=$l mult=$mult m=$mult\n"
        } elseif {$lib eq "combined"} {
            lassign $it name kind model w l mult
            append d "Vc$i c$i 0 dc 0 ac 1\nXc$i c$i 0 $model W=$w L=$l MF=$mult m=$mult\n"
        }
        incr i
    }
    append d ".control\n"
    set ti 0
    foreach t $temps {
        append d "option temp=$t\nop\n"
        set i 0
        foreach it $items {
            if {[lindex $it 1] eq "res"} { append d "echo CLASP-R $i $ti \$&i(vr$i)\n" }
            incr i
        }
        incr ti
    }
    if {$lib eq "combined"} {
        append d "option temp=27\nac lin 1 1000 1000\n"
        set i 0
        foreach it $items {
            if {[lindex $it 1] eq "cap"} { append d "let ic$i = mag(i(vc$i))\necho CLASP-C $i \$&ic$i\n" }
            incr i
        }
    }
    append d "echo CLASP-PASSIVES-DONE\n.endc\n.end\n"
    set run [file join $dir passives-$lib[pid]]
    file delete -force $run
    file mkdir $run
    clasp::write_file [file join $run passives.cir] $d
    clasp::spiceinit $run
    set code [clasp::run_tool [list [clasp::need_tool ngspice] -b passives.cir] [file join $run ngspice.log] $run {} 300]
    set log [clasp::read_file [file join $run ngspice.log]]
    if {$code != 0 || ![string match *CLASP-PASSIVES-DONE* $log]} {
        clasp::gate_fail "passive devices at $corner ($lib library): ngspice did not finish (exit $code, see [file join $run ngspice.log])"
    }
    file delete -force $run
    return $log
}

# early: Early voltage I / gds of a unit at current cur (A) and V_DS vds
# (V), from the output sweep at 27 degC, V_SB 0: the V_GS curve nearest in
# current at that V_DS is taken.
proc clasp::devparams::early {data cur vds what} {
    set best ""
    dict for {vg curve} [dict get $data output] {
        # the point at vds
        set prev ""
        foreach p $curve {
            lassign $p x y
            if {$x >= $vds} {
                if {$prev eq ""} { clasp::gate_fail "$what: V_DS $vds V below the output sweep" }
                lassign $prev px py
                set g [expr {($y - $py) / ($x - $px)}]
                set i [expr {$py + ($vds - $px) / ($x - $px) * ($y - $py)}]
                if {$i > 0 && $g > 0} {
                    set d [expr {abs(log($i / $cur))}]
                    if {$best eq "" || $d < [lindex $best 0]} { set best [list $d [expr {$i / $g}] $vg] }
                }
                break
            }
            set prev $p
        }
    }
    if {$best eq ""} { clasp::gate_fail "$what: no output curve gives an Early voltage at V_DS $vds V" }
    if {[lindex $best 0] > log(10)} {
        clasp::gate_fail "$what: no output curve within a decade of [format %.3g $cur] A"
    }
    return [lindex $best 1]
}
