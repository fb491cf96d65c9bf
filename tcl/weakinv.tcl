# The weak-inversion equations of the three rivals, after the thesis "The
# Design and Implementation of an Ultra Low Power and Small Area CMOS Voltage
# Reference Based on MOSFET Operated in Weak Inversion Region", chapter 3.
# Pure procedures: numbers in, numbers out; `size` (tcl/size.tcl) feeds them
# the kit's device parameters, and tests/weakinv.test holds them against
# cases worked by hand.
#
# A device is a dict {n vth is ?s? ?va?}: the subthreshold slope factor, the
# threshold voltage (V, magnitude for a pfet), the specific current of the
# whole device (A; the thesis's I_S times the aspect ratio P, m units
# counted), the threshold's temperature slope dVth/dT (V/K) and the Early
# voltage (V).  The weak-inversion law is the thesis's (3-2):
#     V_GS = Vth + n V_T ln(I / Is),   V_T = kT/q.
#
# The thesis writes each equation with one n for every device.  Here each
# device keeps its own n, and each result is the exact solution of the
# weak-inversion law for the thesis's circuit; with equal n every term
# reduces to the thesis's.  The terms are returned one by one so that
# `size` prints them under the thesis's equation numbers.
#
# Signs of the threshold terms.  Solving (3-9) for V_GS1 gives
#     V_GS1 = VDD/2 - (n V_T/2) ln(P1/P3) + (Vth1 - Vth3)/2,
# while (3-10) as printed in the thesis (and in the study brief) carries
# -(Vth1 - Vth3)/2; likewise solving (3-22) gives +(Vth8 - Vth7)/2 where
# (3-23) prints -(Vth8 - Vth7)/2, and the sign carries into (3-13), (3-14),
# (3-24) and (3-25).  The terms below follow the solved equations; `size`
# prints the printed form of (3-10) beside them, and its comparison with
# ngspice shows which holds.

namespace eval clasp::weakinv {
    variable k_q 8.617333262e-5
}

proc clasp::weakinv::vt {tc} {
    variable k_q
    return [expr {$k_q * ($tc + 273.15)}]
}

proc clasp::weakinv::get {d key} {
    if {![dict exists $d $key]} { error "weakinv: device parameter '$key' missing" }
    return [dict get $d $key]
}

# vgs: the law (3-2) solved for V_GS at current i.
proc clasp::weakinv::vgs {d i tc} {
    return [expr {[get $d vth] + [get $d n] * [vt $tc] * log($i / [get $d is])}]
}

# current: the law (3-2) solved for the current at V_GS v.
proc clasp::weakinv::current {d v tc} {
    return [expr {[get $d is] * exp(($v - [get $d vth]) / ([get $d n] * [vt $tc]))}]
}

# stack_current: the one current of devices whose V_GS add up to v (diodes
# in series, or a diode stack shared across the supply).
proc clasp::weakinv::stack_current {devs v tc} {
    set vt [vt $tc]
    set num $v
    set den 0.0
    foreach d $devs {
        set n [get $d n]
        set num [expr {$num - [get $d vth] + $vt * $n * log([get $d is])}]
        set den [expr {$den + $n}]
    }
    return [expr {exp($num / ($vt * $den))}]
}

# ptat: the brief's V_PTAT = n (kT/q) ln(ratio), for one n and one ratio
# of aspect ratios (or of specific currents).
proc clasp::weakinv::ptat {n ratio tc} {
    if {$ratio <= 0} { error "weakinv: ratio of aspect ratios must be positive, got $ratio" }
    return [expr {$n * [vt $tc] * log($ratio)}]
}

# ---- anvr, section 3.2.2 ---------------------------------------------------
# p: dict M1 M2 M3 M4 -> device, R -> ohms, dR -> dR/dT (ohm/K; 0 when the
# resistor is taken as constant, as the thesis does).  M3 and M1 are the
# bias stack (V_GS1 = VDD - V_GS3, (3-8)); M2 mirrors M1; M4 and R set VREF
# = VDD - V_GS4 - I_D2 R, (3-11).
proc clasp::weakinv::anvr {p vdd tc} {
    set vt [vt $tc]
    foreach m {M1 M2 M3 M4} { set $m [dict get $p $m] }
    set R [dict get $p R]
    set n1 [get $M1 n]; set n2 [get $M2 n]; set n3 [get $M3 n]; set n4 [get $M4 n]
    set N [expr {$n1 + $n3}]
    set i1 [stack_current [list $M1 $M3] $vdd $tc]
    set vgs1 [vgs $M1 $i1 $tc]
    # (3-10), each term
    set t_vdd  [expr {$n1 / $N * $vdd}]
    set t_ptat [expr {$n1 * $n3 / $N * $vt * log([get $M3 is] / [get $M1 is])}]
    set t_vth  [expr {$n3 / $N * [get $M1 vth] - $n1 / $N * [get $M3 vth]}]
    # (3-10) as printed: -(Vth1 - Vth3)/2 (one n: the mean of n1 and n3)
    set nm [expr {$N / 2.0}]
    set printed [expr {$vdd / 2.0 - $nm * $vt / 2.0 * log([get $M1 is] / [get $M3 is]) \
        - ([get $M1 vth] - [get $M3 vth]) / 2.0}]
    set i2 [current $M2 $vgs1 $tc]
    set vgs4 [vgs $M4 $i2 $tc]
    set vref [expr {$vdd - $vgs4 - $i2 * $R}]
    # (3-13), each term
    set r_vdd   [expr {$vdd - $n4 / $n2 * $t_vdd}]
    set r_ptat  [expr {-$n4 * $vt * log([get $M2 is] / [get $M4 is]) - $n4 / $n2 * $t_ptat}]
    set r_vth   [expr {-$n4 / $n2 * $t_vth + $n4 / $n2 * [get $M2 vth] - [get $M4 vth]}]
    set r_res   [expr {-$i2 * $R}]
    return [dict create i1 $i1 i2 $i2 itotal [expr {$i1 + $i2}] vgs1 $vgs1 vgs4 $vgs4 \
        vptat $vgs1 vref $vref vsb3 $vgs1 vsb4 [expr {$vdd - $vgs4}] vds2 $vref \
        t_vdd $t_vdd t_ptat $t_ptat t_vth $t_vth vgs1_printed $printed \
        r_vdd $r_vdd r_ptat $r_ptat r_vth $r_vth r_res $r_res]
}

# anvr_slopes: the temperature slopes of (3-10) and (3-14), from the
# devices at the nominal temperature (their s = dVth/dT) and the operating
# point op of anvr at that temperature.  Returns dict
#   ptat_slope  dV_GS1/dT (V/K): the slope of V_PTAT = V_GS1
#   ptat_term   its PTAT term (n1 n3 / N)(k/q) ln(Is3/Is1)
#   vth_term    its threshold term
#   vref_slope  dVREF/dT of (3-14), with the resistor's own slope dR
#   and the terms of (3-14): vref_ptat, vref_vth, vref_res (-R dI2/dT),
#   vref_dr (-I2 dR/dT).
proc clasp::weakinv::anvr_slopes {p op tc} {
    variable k_q
    set vt [vt $tc]
    set T [expr {$tc + 273.15}]
    foreach m {M1 M2 M3 M4} { set $m [dict get $p $m] }
    set n1 [get $M1 n]; set n2 [get $M2 n]; set n3 [get $M3 n]; set n4 [get $M4 n]
    set N [expr {$n1 + $n3}]
    set ptat_term [expr {$n1 * $n3 / $N * $k_q * log([get $M3 is] / [get $M1 is])}]
    set vth_term  [expr {$n3 / $N * [get $M1 s] - $n1 / $N * [get $M3 s]}]
    set dvgs1 [expr {$ptat_term + $vth_term}]
    set i2 [dict get $op i2]
    set vgs1 [dict get $op vgs1]
    set dlni2 [expr {($dvgs1 - [get $M2 s]) / ($n2 * $vt) - ($vgs1 - [get $M2 vth]) / ($n2 * $vt * $T)}]
    set di2 [expr {$i2 * $dlni2}]
    set R [dict get $p R]
    set dR [dict get $p dR]
    set vref_ptat [expr {-$n4 * $k_q * log([get $M2 is] / [get $M4 is]) - $n4 / $n2 * $ptat_term}]
    set vref_vth  [expr {-$n4 / $n2 * $vth_term + $n4 / $n2 * [get $M2 s] - [get $M4 s]}]
    set vref_res  [expr {-$R * $di2}]
    set vref_dr   [expr {-$i2 * $dR}]
    return [dict create ptat_slope $dvgs1 ptat_term $ptat_term vth_term $vth_term \
        di2 $di2 vref_slope [expr {$vref_ptat + $vref_vth + $vref_res + $vref_dr}] \
        vref_ptat $vref_ptat vref_vth $vref_vth vref_res $vref_res vref_dr $vref_dr]
}

# anvr_gain: dVREF/dVDD from (3-10) and (3-13): V_GS1 moves by n1/N of the
# supply, I_D2 follows it exponentially, and V_GS4 and I_D2 R take their
# share: 1 - (n4/n2)(n1/N) - R I_D2 (n1/N) / (n2 V_T); with one n,
# 1/2 - R I_D2 / (2 n V_T).
proc clasp::weakinv::anvr_gain {p op tc} {
    set vt [vt $tc]
    set n1 [get [dict get $p M1] n]; set n2 [get [dict get $p M2] n]
    set n3 [get [dict get $p M3] n]; set n4 [get [dict get $p M4] n]
    set a [expr {$n1 / ($n1 + $n3)}]
    return [expr {1.0 - $n4 / $n2 * $a - [dict get $p R] * [dict get $op i2] * $a / ($n2 * $vt)}]
}

# ---- npvr, section 3.3.2 -----------------------------------------------------
# p: dict M1 M3 M6 (the bias stack: V_G3 = V_GS1 + V_GS3 = VDD - V_SG6,
# (3-17) and (3-18)) and M7 M8 (the output pair: V_GS7 + V_GS8 = V_G3,
# (3-20) to (3-23)).  M2, M4 and M5 carry the bias current, as the thesis
# takes them.
proc clasp::weakinv::npvr {p vdd tc} {
    set vt [vt $tc]
    foreach m {M1 M3 M6 M7 M8} { set $m [dict get $p $m] }
    set n1 [get $M1 n]; set n3 [get $M3 n]; set n6 [get $M6 n]
    set n7 [get $M7 n]; set n8 [get $M8 n]
    set N [expr {$n1 + $n3 + $n6}]
    set w6 [expr {$n6 / $N}]
    set ib [stack_current [list $M1 $M3 $M6] $vdd $tc]
    set vgs1 [vgs $M1 $ib $tc]
    set vgs3 [vgs $M3 $ib $tc]
    set vsg6 [vgs $M6 $ib $tc]
    set vg3 [expr {$vgs1 + $vgs3}]
    # (3-19), each term
    set t_vdd  [expr {(1.0 - $w6) * $vdd}]
    set t_ptat [expr {$w6 * $vt * ($n1 * log([get $M6 is] / [get $M1 is]) + $n3 * log([get $M6 is] / [get $M3 is]))}]
    set t_vth  [expr {$w6 * ([get $M1 vth] + [get $M3 vth]) - (1.0 - $w6) * [get $M6 vth]}]
    set M [expr {$n7 + $n8}]
    set io [stack_current [list $M7 $M8] $vg3 $tc]
    set vref [vgs $M8 $io $tc]
    # (3-23), each term
    set o_half [expr {$n8 / $M * $vg3}]
    set o_ptat [expr {$n7 * $n8 / $M * $vt * log([get $M7 is] / [get $M8 is])}]
    set o_vth  [expr {$n7 / $M * [get $M8 vth] - $n8 / $M * [get $M7 vth]}]
    # (3-24): VREF = a VDD + PTAT + thresholds
    set v_vdd  [expr {$n8 / $M * $t_vdd}]
    set v_ptat [expr {$n8 / $M * $t_ptat + $o_ptat}]
    set v_vth  [expr {$n8 / $M * $t_vth + $o_vth}]
    return [dict create ib $ib io $io itotal [expr {2.0 * $ib + $io}] \
        vgs1 $vgs1 vgs3 $vgs3 vsg6 $vsg6 vg3 $vg3 vptat $vg3 vref $vref \
        vsb3 $vgs1 vsb7 $vref vds7 [expr {$vdd - $vref}] \
        t_vdd $t_vdd t_ptat $t_ptat t_vth $t_vth \
        o_half $o_half o_ptat $o_ptat o_vth $o_vth \
        v_vdd $v_vdd v_ptat $v_ptat v_vth $v_vth]
}

# npvr_slopes: temperature slopes of (3-19) (V_PTAT = V_G3, the thesis's
# VDD minus V_CTAT) and of (3-25) (VREF), from the devices' s = dVth/dT.
proc clasp::weakinv::npvr_slopes {p tc} {
    variable k_q
    foreach m {M1 M3 M6 M7 M8} { set $m [dict get $p $m] }
    set n1 [get $M1 n]; set n3 [get $M3 n]; set n6 [get $M6 n]
    set n7 [get $M7 n]; set n8 [get $M8 n]
    set N [expr {$n1 + $n3 + $n6}]
    set w6 [expr {$n6 / $N}]
    set M [expr {$n7 + $n8}]
    set ptat_term [expr {$w6 * $k_q * ($n1 * log([get $M6 is] / [get $M1 is]) + $n3 * log([get $M6 is] / [get $M3 is]))}]
    set vth_term  [expr {$w6 * ([get $M1 s] + [get $M3 s]) - (1.0 - $w6) * [get $M6 s]}]
    set dvg3 [expr {$ptat_term + $vth_term}]
    set o_ptat [expr {$n7 * $n8 / $M * $k_q * log([get $M7 is] / [get $M8 is])}]
    set o_vth  [expr {$n7 / $M * [get $M8 s] - $n8 / $M * [get $M7 s]}]
    set vref_ptat [expr {$n8 / $M * $ptat_term + $o_ptat}]
    set vref_vth  [expr {$n8 / $M * $vth_term + $o_vth}]
    return [dict create ptat_slope $dvg3 ptat_term $ptat_term vth_term $vth_term \
        vref_slope [expr {$vref_ptat + $vref_vth}] vref_ptat $vref_ptat vref_vth $vref_vth \
        out_ptat $o_ptat out_vth $o_vth]
}

# npvr_gain: the small-signal supply gain of section 3.4.2, (3-28) to
# (3-32), first line of (3-32):
#   Vref/Vdd = (gm7 ro7 / (1 + gm8 ro7 + gm7 ro7))
#              * ((1 + gm5 ro5 + gm5 ro1) / (1 + gm1 ro5 + 2 gm5 ro1))
#              + 1 / (1 + gm8 ro7 + gm7 ro7)
# with gm = I / (n V_T) and ro = V_A / I (the thesis's g_x and r_x); M5
# takes the bias current with M6's n when p has no M5.  Returns dict
#   gain    the first line of (3-32)
#   approx  its last form gm7/(gm8 + gm7) * (gm5 ro5 + gm5 ro1)/(gm1 ro5 + 2 gm5 ro1)
#   third   the first-order gain of (3-24): (n8/M)(1 - n6/N), 1/3 with one n
proc clasp::weakinv::npvr_gain {p op tc} {
    set vt [vt $tc]
    set ib [dict get $op ib]
    set io [dict get $op io]
    set M5 [expr {[dict exists $p M5] ? [dict get $p M5] : [dict get $p M6]}]
    set gm1 [expr {$ib / ([get [dict get $p M1] n] * $vt)}]
    set gm5 [expr {$ib / ([get $M5 n] * $vt)}]
    set gm7 [expr {$io / ([get [dict get $p M7] n] * $vt)}]
    set gm8 [expr {$io / ([get [dict get $p M8] n] * $vt)}]
    set ro1 [expr {[get [dict get $p M1] va] / $ib}]
    set ro5 [expr {[get $M5 va] / $ib}]
    set ro7 [expr {[get [dict get $p M7] va] / $io}]
    set d7 [expr {1.0 + $gm8 * $ro7 + $gm7 * $ro7}]
    set f2 [expr {(1.0 + $gm5 * $ro5 + $gm5 * $ro1) / (1.0 + $gm1 * $ro5 + 2.0 * $gm5 * $ro1)}]
    set gain [expr {$gm7 * $ro7 / $d7 * $f2 + 1.0 / $d7}]
    set approx [expr {$gm7 / ($gm8 + $gm7) * ($gm5 * $ro5 + $gm5 * $ro1) / ($gm1 * $ro5 + 2.0 * $gm5 * $ro1)}]
    set n6 [get [dict get $p M6] n]
    set N [expr {[get [dict get $p M1] n] + [get [dict get $p M3] n] + $n6}]
    set n7 [get [dict get $p M7] n]; set n8 [get [dict get $p M8] n]
    set third [expr {$n8 / ($n7 + $n8) * (1.0 - $n6 / $N)}]
    return [dict create gain $gain approx $approx third $third gm7 $gm7 gm8 $gm8 ro7 $ro7]
}

# output_pole: the pole that a capacitor c on VREF adds, section 3.4.2
# ("pole is 1/(R*C)"): the conductance at VREF is gm7 + gm8 + 1/ro7 (the
# node's resistance in (3-28)); returns Hz.
proc clasp::weakinv::output_pole {gm7 gm8 ro7 c} {
    if {$c <= 0} { error "weakinv: output capacitance must be positive, got $c" }
    return [expr {($gm7 + $gm8 + 1.0 / $ro7) / (2.0 * acos(-1) * $c)}]
}

# psrr_db: -20 log10 of a supply gain at frequency f with one pole fp.
proc clasp::weakinv::psrr_db {gain f fp} {
    set g [expr {abs($gain) / sqrt(1.0 + ($f / $fp) ** 2)}]
    return [expr {-20.0 * log10($g)}]
}

# ---- what the equations imply for the specification's rows ------------------
# line_sensitivity: %/V from a supply gain and VREF (row 3's measure,
# (VREF(1.8) - VREF(1.0)) / VREF / 0.8 V, for a straight VREF(VDD)).
proc clasp::weakinv::line_sensitivity {gain vref} {
    return [expr {100.0 * $gain / $vref}]
}

# startup_time: the time a current i takes to charge c to v.
proc clasp::weakinv::startup_time {c v i} {
    return [expr {$c * $v / $i}]
}
