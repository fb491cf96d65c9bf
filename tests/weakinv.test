# Tests of the weak-inversion equations (tcl/weakinv.tcl) and of the
# reading of device sweeps (tcl/devparams.tcl), without any tool:
#  - each equation against a case worked by hand in this file (n 1.3, ratios
#    of 4, 300.15 K), to 0.1 %; the constants here are typed in, not taken
#    from the code under test;
#  - the general forms (each device its own n) reduce to the thesis's;
#  - the slopes of V_PTAT and VREF equal the slopes of the solved equations
#    (the secant between two temperatures);
#  - the reading of a transfer curve: the slope factor, the specific current
#    and the threshold of a curve made by hand, given in ascending and in
#    descending order; a curve without a weak-inversion region fails; the
#    least of two currents taken in both orders.
#
#   tclsh tests/weakinv.test     (from the repository root)

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set build [testlib::fresh_build weakinv]
source [file join $root tcl common.tcl]
source [file join $root tcl size.tcl]
namespace import testlib::rel testlib::gate

# the hand-worked case
set kq 8.617333262e-5
set T 300.15
set tc [expr {$T - 273.15}]
set VT [expr {$kq * $T}]
set n 1.3
proc dev {vth is {s 0.0} {va 10.0}} { dict create n $::n vth $vth is $is s $s va $va }

test weakinv-vt {V_T at 300.15 K} -body {
    expr {[rel [clasp::weakinv::vt $tc] 0.0258653] < 1e-4}
} -result 1

test weakinv-ptat-brief {V_PTAT = n (kT/q) ln(4 x 4) at 300.15 K} -body {
    set want [expr {$n * $VT * log(16.0)}]
    list [expr {[rel [clasp::weakinv::ptat $n 16 $tc] $want] < 1e-3}] [format %.5f $want]
} -result {1 0.09323}

test weakinv-ptat-bad-ratio {a ratio of aspect ratios that is not positive is an error} -body {
    catch {clasp::weakinv::ptat 1.3 0 27}
} -result 1

test weakinv-law-inverse {the law: current of V_GS(I) is I} -body {
    set d [dev 0.5 1e-6]
    set v [clasp::weakinv::vgs $d 3e-9 $tc]
    expr {[rel [clasp::weakinv::current $d $v $tc] 3e-9] < 1e-9}
} -result 1

# npvr: Is6 = 4 Is1 = 4 Is3 (P6/P1 = P6/P3 = 4), VDD 1.2 V
set P [dict create M1 [dev 0.50 1e-6 -1.0e-3] M3 [dev 0.55 1e-6 -0.9e-3] M6 [dev 0.70 4e-6 -1.5e-3] \
    M7 [dev 0.52 1e-6 -0.8e-3] M8 [dev 0.48 4e-6 -0.7e-3]]
set op [clasp::weakinv::npvr $P 1.2 $tc]

test weakinv-npvr-3-19 {(3-19): V_G3 = 2/3 VDD + 1/3 n V_T ln(P6^2/(P1 P3)) + 1/3 (Vth1 + Vth3 - 2|Vth6|)} -body {
    set want [expr {2.0/3*1.2 + $n*$VT*log(16.0)/3 + (0.50 + 0.55 - 2*0.70)/3}]
    list [expr {[rel [dict get $op vg3] $want] < 1e-3}] [expr {[rel [dict get $op t_ptat] [expr {$n*$VT*log(16.0)/3}]] < 1e-3}]
} -result {1 1}

test weakinv-npvr-stack {(3-17), (3-18): V_GS1 + V_GS3 = VDD - V_SG6 at the one bias current} -body {
    expr {abs([dict get $op vgs1] + [dict get $op vgs3] - (1.2 - [dict get $op vsg6])) < 1e-9}
} -result 1

test weakinv-npvr-3-23 {(3-23) solved: VREF = V_G3/2 + n V_T/2 ln(P7/P8) + (Vth8 - Vth7)/2} -body {
    set want [expr {[dict get $op vg3]/2 + $n*$VT/2*log(0.25) + (0.48 - 0.52)/2}]
    expr {[rel [dict get $op vref] $want] < 1e-3}
} -result 1

test weakinv-npvr-3-24 {(3-24): VREF = VDD/3 + n V_T ln{[P6^2/(P1P3)]^(1/6) [P7/P8]^(1/2)} + thresholds} -body {
    set ptat [expr {$n*$VT*log(pow(16.0, 1.0/6) * pow(0.25, 0.5))}]
    set vth [expr {(0.50 + 0.55)/6 - 0.70/3 + 0.48/2 - 0.52/2}]
    list [expr {[rel [dict get $op v_ptat] $ptat] < 1e-3}] [expr {[rel [dict get $op v_vth] $vth] < 1e-3}] \
        [expr {[rel [dict get $op v_vdd] 0.4] < 1e-3}] \
        [expr {[rel [dict get $op vref] [expr {0.4 + $ptat + $vth}]] < 1e-3}]
} -result {1 1 1 1}

test weakinv-npvr-total {the supply current is two bias branches and the output pair} -body {
    expr {[rel [dict get $op itotal] [expr {2*[dict get $op ib] + [dict get $op io]}]] < 1e-12}
} -result 1

test weakinv-npvr-3-25 {(3-25) solved: dVREF/dT = n k/q ln{...} + 1/6 (s1 + s3 - 2 s6) + (s8 - s7)/2} -body {
    set sl [clasp::weakinv::npvr_slopes $P $tc]
    set want [expr {$n*$kq*log(pow(16.0, 1.0/6) * pow(0.25, 0.5)) + (-1.0e-3 - 0.9e-3 + 2*1.5e-3)/6 + (-0.7e-3 + 0.8e-3)/2}]
    set g3 [expr {$n*$kq*log(16.0)/3 + (-1.0e-3 - 0.9e-3 + 2*1.5e-3)/3}]
    list [expr {[rel [dict get $sl vref_slope] $want] < 1e-3}] [expr {[rel [dict get $sl ptat_slope] $g3] < 1e-3}]
} -result {1 1}

# the slope formula is the secant of the solved equation: Vth(T) =
# Vth(T0) + s (T - T0) at two temperatures, n and Is held
test weakinv-npvr-slope-is-secant {dV_G3/dT and dVREF/dT equal the secants of the solved equations} -body {
    set sol {}
    foreach t {-40 125} {
        set q [dict map {k d} $P { dict set d vth [expr {[dict get $d vth] + [dict get $d s] * ($t - $tc)}] }]
        lappend sol [clasp::weakinv::npvr $q 1.2 $t]
    }
    set sl [clasp::weakinv::npvr_slopes $P $tc]
    set g [expr {([dict get [lindex $sol 1] vg3] - [dict get [lindex $sol 0] vg3]) / 165.0}]
    set r [expr {([dict get [lindex $sol 1] vref] - [dict get [lindex $sol 0] vref]) / 165.0}]
    list [expr {[rel [dict get $sl ptat_slope] $g] < 1e-6}] [expr {[rel [dict get $sl vref_slope] $r] < 1e-6}]
} -result {1 1}

test weakinv-npvr-gain-third {first-order supply gain of (3-24): 1/3 with one n} -body {
    set g [clasp::weakinv::npvr_gain $P $op $tc]
    expr {[rel [dict get $g third] [expr {1.0/3}]] < 1e-9}
} -result 1

test weakinv-npvr-3-32 {(3-32), first line, with equal gm ro = A: (A/(1+2A))((1+2A)/(1+3A)) + 1/(1+2A)} -body {
    # equal currents and n: ib = io makes gm1 = gm5 = gm7 = gm8; equal V_A
    set q [dict map {k d} $P { dict set d is 1e-6 }]
    set o [clasp::weakinv::npvr $q 1.2 $tc]
    dict set o io [dict get $o ib]
    set g [clasp::weakinv::npvr_gain $q $o $tc]
    set A [expr {10.0 / ($n * $VT)}]
    set want [expr {$A/(1+2*$A) * (1+2*$A)/(1+3*$A) + 1/(1+2*$A)}]
    list [expr {[rel [dict get $g gain] $want] < 1e-9}] [expr {abs([dict get $g approx] - 1.0/3) < 1e-9}]
} -result {1 1}

# anvr: Is1 = 4 Is3 (P1/P3 = 4), VDD 1.2 V, R 100 kohm
set A [dict create M1 [dev 0.50 4e-6 -1.0e-3] M3 [dev 0.56 1e-6 -0.9e-3] M2 [dev 0.50 4e-6 -1.0e-3] \
    M4 [dev 0.58 2e-6 -0.8e-3] R 1e5 dR 0.0]
set aop [clasp::weakinv::anvr $A 1.2 $tc]

test weakinv-anvr-3-10 {(3-9) solved: V_GS1 = VDD/2 - n V_T/2 ln(P1/P3) + (Vth1 - Vth3)/2} -body {
    set want [expr {0.6 - $n*$VT/2*log(4.0) + (0.50 - 0.56)/2}]
    list [expr {[rel [dict get $aop vgs1] $want] < 1e-3}] [expr {[rel [dict get $aop t_ptat] [expr {-$n*$VT/2*log(4.0)}]] < 1e-3}]
} -result {1 1}

test weakinv-anvr-3-10-printed {(3-10) as printed in the thesis: -(Vth1 - Vth3)/2} -body {
    set want [expr {0.6 - $n*$VT/2*log(4.0) - (0.50 - 0.56)/2}]
    expr {[rel [dict get $aop vgs1_printed] $want] < 1e-3}
} -result 1

test weakinv-anvr-3-13 {(3-12): VREF = VDD - V_GS1 - n V_T ln(P2/P4) + Vth2 - Vth4 - I_D2 R} -body {
    set i2 [dict get $aop i2]
    set want [expr {1.2 - [dict get $aop vgs1] - $n*$VT*log(2.0) + 0.50 - 0.58 - $i2*1e5}]
    list [expr {[rel [dict get $aop vref] $want] < 1e-3}] \
        [expr {[rel [expr {[dict get $aop r_vdd] + [dict get $aop r_ptat] + [dict get $aop r_vth] + [dict get $aop r_res]}] [dict get $aop vref]] < 1e-9}]
} -result {1 1}

test weakinv-anvr-mirror {M2 with M1's size carries I_D1} -body {
    expr {[rel [dict get $aop i2] [dict get $aop i1]] < 1e-9}
} -result 1

test weakinv-anvr-gain {supply gain from (3-10), (3-13) with one n: 1/2 - R I_D2 / (2 n V_T)} -body {
    set want [expr {0.5 - 1e5 * [dict get $aop i2] / (2 * $n * $VT)}]
    expr {[rel [clasp::weakinv::anvr_gain $A $aop $tc] $want] < 1e-9}
} -result 1

# Vth(T) = Vth(T0) + s (T - T0), n and Is held, as (3-15) takes them
proc anvr_at {A t} {
    set q [dict map {k d} $A {
        if {$k in {R dR}} { set d } else { dict set d vth [expr {[dict get $d vth] + [dict get $d s] * ($t - $::tc)}] }
    }]
    return [clasp::weakinv::anvr $q 1.2 $t]
}

test weakinv-anvr-slope-is-secant {with R1 zero, the slopes of (3-10) and (3-14) equal the secants of the solved equations} -body {
    set A0 [dict replace $A R 0.0]
    set lo [anvr_at $A0 -40]
    set hi [anvr_at $A0 125]
    set sl [clasp::weakinv::anvr_slopes $A0 [clasp::weakinv::anvr $A0 1.2 $tc] $tc]
    set g [expr {([dict get $hi vgs1] - [dict get $lo vgs1]) / 165.0}]
    set r [expr {([dict get $hi vref] - [dict get $lo vref]) / 165.0}]
    list [expr {[rel [dict get $sl ptat_slope] $g] < 1e-6}] [expr {[rel [dict get $sl vref_slope] $r] < 1e-6}]
} -result {1 1}

test weakinv-anvr-resistor-term {(3-14)'s -R dI_D2/dT equals the derivative of -I_D2 R over 27 +- 0.5 C} -body {
    set lo [anvr_at $A [expr {$tc - 0.5}]]
    set hi [anvr_at $A [expr {$tc + 0.5}]]
    set want [expr {-1e5 * ([dict get $hi i2] - [dict get $lo i2])}]
    set sl [clasp::weakinv::anvr_slopes $A $aop $tc]
    expr {[rel [dict get $sl vref_res] $want] < 1e-3}
} -result 1

test weakinv-line-sensitivity {row 3 from a gain of 1/3 and VREF 0.25 V: 133.3 %/V} -body {
    format %.1f [clasp::weakinv::line_sensitivity [expr {1.0/3}] 0.25]
} -result 133.3

test weakinv-startup {row 5: 4 pF charged to 0.25 V by 1 nA: 1 ms} -body {
    expr {[rel [clasp::weakinv::startup_time 4e-12 0.25 1e-9] 1e-3] < 1e-12}
} -result 1

test weakinv-pole {pole of gm7 = gm8 = 1 uS, ro7 1 Gohm on 4 pF} -body {
    set want [expr {(2e-6 + 1e-9) / (2 * acos(-1) * 4e-12)}]
    expr {[rel [clasp::weakinv::output_pole 1e-6 1e-6 1e9 4e-12] $want] < 1e-12}
} -result 1

test weakinv-psrr {PSRR of a gain of 0.1 at the pole: 20 + 3.01 dB} -body {
    format %.2f [clasp::weakinv::psrr_db 0.1 1e5 1e5]
} -result 23.01

# ---- the least branch current, in both orders ---------------------------------
foreach {name a b} {ib-less 1e-9 2e-9 io-less 2e-9 1e-9} {
    test weakinv-least-branch-$name "the least branch current is the smaller ($name)" -body {
        clasp::size::least_branch npvr [dict create ib $a io $b]
    } -result 1e-9
}
foreach {name a b} {i1-less 1e-9 3e-9 i2-less 3e-9 1e-9} {
    test weakinv-least-branch-anvr-$name "the least anvr branch current is the smaller ($name)" -body {
        clasp::size::least_branch anvr [dict create i1 $a i2 $b]
    } -result 1e-9
}

# ---- reading a transfer curve ------------------------------------------------------
# EKV curve made here: I = Ispec ln(1 + exp((V - Vth)/(2 n V_T)))^2, n 1.3,
# Ispec 1 uA, Vth 0.5 V, at 27 C; 5 mV steps from 0 to 1.2 V; the leakage
# column is 1e-16 A.
proc ekv_curve {{from 0.0} {to 1.2}} {
    set vt [expr {$::kq * 300.15}]
    set out {}
    for {set i 0} {$from + $i * 0.005 <= $to + 1e-9} {incr i} {
        set v [expr {$from + $i * 0.005}]
        set x [expr {($v - 0.5) / (2 * 1.3 * $vt)}]
        set l [expr {$x > 30 ? $x : log(1 + exp($x))}]
        lappend out [list $v [expr {1e-6 * $l * $l}] 1e-16]
    }
    return $out
}

test weakinv-curve-n {the least slope factor of the EKV curve is its n, 1.3, within 1 %} -body {
    set s [clasp::devparams::summary [ekv_curve] 27 ekv]
    expr {[rel [dict get $s n] 1.3] < 0.01}
} -result 1

test weakinv-curve-descending {the same curve given from 1.2 V down to 0 V reads the same} -body {
    set a [clasp::devparams::summary [ekv_curve] 27 ekv]
    set b [clasp::devparams::summary [lreverse [ekv_curve]] 27 ekv]
    list [expr {[rel [dict get $a n] [dict get $b n]] < 1e-9}] [expr {[rel [dict get $a ispec] [dict get $b ispec]] < 1e-9}]
} -result {1 1}

test weakinv-curve-ispec {the specific current of the EKV curve within a factor 1.5 of 1 uA, its threshold within 30 mV of 0.5 V} -body {
    set s [clasp::devparams::summary [ekv_curve] 27 ekv]
    list [expr {[dict get $s ispec] > 1e-6/1.5 && [dict get $s ispec] < 1.5e-6}] [expr {abs([dict get $s vth] - 0.5) < 0.03}]
} -result {1 1}

test weakinv-curve-at-current {at a current, the law with the local n and Vth gives back the curve's V_GS} -body {
    set c [ekv_curve]
    set o [clasp::devparams::at_current $c 27 1e-9 ekv]
    set v [expr {[dict get $o vth] + [dict get $o n] * $VT * log(1e-9 / [dict get $o ispec])}]
    expr {abs($v - [dict get $o vgs]) < 1e-9 && abs([dict get $o vgs] - 0.5 - 1.3*$VT*log(1e-3)) < 0.005}
} -result 1

test weakinv-curve-no-weak-inversion {a sweep that starts above the threshold has no weak-inversion region: it fails} -body {
    gate { clasp::devparams::summary [ekv_curve 0.9 1.8] 27 "above threshold" }
} -match glob -result {gate: above threshold: device sweep has no weak-inversion region*}

test weakinv-curve-leakage {points whose current is within a factor 10 of the leakage are not read} -body {
    set c [lmap p [ekv_curve] { lassign $p v i; list $v $i [expr {1e-9}] }]
    set s [clasp::devparams::summary $c 27 leaky]
    expr {[dict get $s wi_lo] >= 1e-8}
} -result 1

test weakinv-curve-all-leakage {a sweep whose current never clears ten times its leakage fails} -body {
    set c [lmap p [ekv_curve] { lassign $p v i; list $v $i 1.0 }]
    gate { clasp::devparams::summary $c 27 leaky }
} -match glob -result {gate: leaky: device sweep has no weak-inversion region*}

test weakinv-curve-strong-inversion {an operating current over ten times the specific current fails} -body {
    gate { clasp::devparams::at_current [ekv_curve] 27 1e-4 ekv }
} -match glob -result {gate: ekv: operating current *strong inversion*}

test weakinv-curve-short {a sweep of under ten points fails} -body {
    gate { clasp::devparams::summary [lrange [ekv_curve] 0 5] 27 short }
} -match glob -result {gate: short: device sweep has 6 points}

cleanupTests
