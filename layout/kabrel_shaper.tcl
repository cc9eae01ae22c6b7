source [file join [file dirname [info script]] common.tcl]

set out kabrel_shaper.gds
cellname rename (UNNAMED) kabrel_shaper
load kabrel_shaper

# MOS ROWS
# Device: name type w l nf even odd gate, w per finger, even and odd the nets of the
# source/drain columns from the left. N rows: gates on top, columns wired down. P rows: the reverse.

proc mos_row {kind y0 x0 gap devices strip_nets gate_nets {cover 30}} {
    global track
    set maxw 0
    foreach d $devices { set maxw [expr {max($maxw, [lindex $d 2])}] }
    set strip_y [dict create]
    set gate_y [dict create]
    if {$kind eq "n"} {
        set tap_y [expr {$y0 + 0.25}]
        set y [expr {$y0 + 1.0}]
        foreach net $strip_nets { dict set strip_y $net $y; set y [expr {$y + 0.6}] }
        set ay [expr {$y + 0.2}]
        set y [expr {$ay + $maxw + 1.1}]
        foreach net $gate_nets { dict set gate_y $net $y; set y [expr {$y + 0.6}] }
        set top [expr {$y - 0.1}]
    } else {
        set y [expr {$y0 + 0.5}]
        foreach net $gate_nets { dict set gate_y $net $y; set y [expr {$y + 0.6}] }
        set ay [expr {$y + 0.9}]
        set y [expr {$ay + $maxw + 0.7}]
        foreach net $strip_nets { dict set strip_y $net $y; set y [expr {$y + 0.6}] }
        set tap_y [expr {$y + 0.5}]
        set top [expr {$tap_y + 0.9}]
    }
    set x $x0
    foreach d $devices {
        lassign $d name type w l nf even odd gate
        set pitch [expr {$l + 0.38}]
        # Via1 on the track end of each column only: full Metal2 columns side by side loaded
        # OUT, xa and xb with 12 fF more.
        if {$w < 1.0} {
            set c 100
        } elseif {$kind eq "n"} {
            set c +$cover
        } else {
            set c -$cover
        }
        if {$kind eq "n"} {
            place $type $name [list w $w l $l nf $nf topc 1 botc 0 conn_gates 1 viagate 0 guard 0 doports 0 \
                viasrc $c viadrn $c] $x [expr {$ay - 0.18}]
        } else {
            place $type $name [list w $w l $l nf $nf topc 0 botc 1 conn_gates 1 viagate 0 guard 0 doports 0 \
                viasrc $c viadrn $c] [expr {$x - 0.31}] [expr {$ay - 0.37}]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 == 0 ? $even : $odd}]
            set cx [expr {$x + 0.15 + $k * $pitch}]
            set ty [dict get $strip_y $net]
            if {$kind eq "n"} {
                vwire m2 $cx $ty [expr {$ay + 0.2}] 0.2
                if {$w < 1.0} { vwire m1 $cx [expr {$ay - 0.25}] [expr {$ay + 0.2}] 0.3 }
            } else {
                vwire m2 $cx [expr {$ay + $w - 0.2}] $ty 0.2
            }
            via 2 $cx $ty
            use_track $net $ty $cx
            if {($kind eq "n" && $net eq "VSS") || ($kind eq "p" && $net eq "VDD")} {
                vwire m2 $cx $ty $tap_y 0.2
                via 1 $cx $tap_y
            }
        }
        set gx [expr {$x + 0.15 + $pitch / 2.0}]
        set gy [dict get $gate_y $gate]
        if {$kind eq "n"} {
            set yb [expr {$ay + $w + 0.22}]
            vwire m1 $gx [expr {$yb - 0.08}] [expr {$yb + 0.55}] 0.2
            via 1 $gx [expr {$yb + 0.5}]
            vwire m2 $gx [expr {$yb + 0.3}] [expr {$gy + 0.2}] 0.26
        } else {
            set yb [expr {$ay - 0.22}]
            vwire m1 $gx [expr {$yb - 0.55}] [expr {$yb + 0.08}] 0.2
            via 1 $gx [expr {$yb - 0.5}]
            vwire m2 $gx [expr {$gy - 0.2}] [expr {$yb - 0.3}] 0.26
        }
        via 2 $gx $gy
        use_track $gate $gy $gx
        set x [expr {$x + [width_of $l $nf] + $gap}]
    }
    set x1 [expr {$x - $gap}]
    if {$kind eq "n"} {
        ptap [expr {$x0 - 0.8}] [expr {$x1 + 0.8}] $tap_y
        foreach tx [list [expr {$x0 - 0.5}] [expr {$x1 + 0.5}]] {
            via 1 $tx $tap_y
            vwire m2 $tx $tap_y [dict get $strip_y VSS] 0.2
            via 2 $tx [dict get $strip_y VSS]
            use_track VSS [dict get $strip_y VSS] $tx
        }
    } else {
        ntap [expr {$x0 - 0.8}] [expr {$x1 + 0.8}] $tap_y
        rect nwell [expr {$x0 - 1.3}] [expr {$ay - 0.6}] [expr {$x1 + 1.3}] [expr {$tap_y + 0.9}]
        foreach tx [list [expr {$x0 - 0.5}] [expr {$x1 + 0.5}]] {
            via 1 $tx $tap_y
            vwire m2 $tx [dict get $strip_y VDD] $tap_y 0.2
            via 2 $tx [dict get $strip_y VDD]
            use_track VDD [dict get $strip_y VDD] $tx
        }
    }
    return [list $top $strip_y $gate_y]
}

# CAPACITOR ARRAY
# 13 x 6 units of 1.8 x 1.8 um: 43 C1, C2 at column 6 row 2, a ring of dummies on VSS.
# The 3.62 um pitch keeps vias in the gaps 0.81 um from every MIM (Magic's MIM.i).
set pitch 3.62
set unit {w 1.8 l 1.8 wmin 1.8 lmin 1.8 doports 0}
proc unit_kind {c r} {
    if {$c == 0 || $c == 12 || $r == 0 || $r == 5} { return dummy }
    if {$c == 6 && $r == 2} { return c2 }
    return c1
}
proc ucx {c} { expr {$c * $::pitch + 1.5} }

for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 13} {incr c} {
        place cap_cmim XC_${c}_${r} $unit [expr {$c * $pitch}] [expr {$r * $pitch}]
    }
}

# bottom plates: tabs join C1 units, and the dummy ring, on Metal5
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 13} {incr c} {
        set k [unit_kind $c $r]
        if {$k eq "c2"} continue
        if {$c < 12 && [unit_kind [expr {$c + 1}] $r] eq $k} {
            rect m5 [expr {$c * $pitch + 2.9}] [expr {[ucx $r] - 0.5}] [expr {($c + 1) * $pitch + 0.1}] [expr {[ucx $r] + 0.5}]
        }
        if {$r < 5 && [unit_kind $c [expr {$r + 1}]] eq $k} {
            rect m5 [expr {[ucx $c] - 0.5}] [expr {$r * $pitch + 2.9}] [expr {[ucx $c] + 0.5}] [expr {($r + 1) * $pitch + 0.1}]
        }
    }
}

# top plates: inm grid, dummy ring
# No inm row runs beside the dummy ring, which would load inm.
for {set c 1} {$c <= 11} {incr c} { vwire m6 [ucx $c] [ucx 1] [ucx 4] 1.64 }
for {set r 2} {$r <= 3} {incr r} { hwire m6 [ucx 1] [ucx 11] [ucx $r] 1.64 }
hwire m6 [ucx 0] [ucx 12] [ucx 0] 1.64
hwire m6 [ucx 0] [ucx 12] [ucx 5] 1.64
vwire m6 [ucx 0] [ucx 0] [ucx 5] 1.64
vwire m6 [ucx 12] [ucx 0] [ucx 5] 1.64

# dummy ring to VSS
hwire m6 [ucx 12] 49.3 [ucx 0] 1.64
rect m5 46.3 [expr {[ucx 0] - 0.5}] 49.3 [expr {[ucx 0] + 0.5}]
via 5 48.5 [ucx 0]
set vss_x 47.5
set ring_y [expr {4 * $pitch + 3.0 + 0.31}]
via 4 [ucx 12] $ring_y
hwire m4 [ucx 12] $vss_x $ring_y 0.3
lappend vpoint(VSS) $ring_y

# IN from a C1 tab
set in_x [expr {($pitch + 3.0 + 2 * $pitch) / 2.0}]
via 4 $in_x [ucx 1]
vwire m4 $in_x -2.0 [ucx 1] 0.3
label_pin IN m4 [expr {$in_x - 0.15}] -2.0 [expr {$in_x + 0.15}] -1.4

# FB from a corner tab of C2
set c2_via_x 25.02
set c2_via_y 10.45
rect m5 24.5 10.0 25.12 10.595
via 4 $c2_via_x $c2_via_y

# inm over the dummy ring on TopMetal2
# From the top-plate grid's row 4 at x, down TopMetal2 to a stack from TopMetal1 to Metal4 at y.
proc inm_drop {x y} {
    foreach py [list [ucx 4] $y] {
        rect m6 [expr {$x - 0.95}] [expr {$py - 0.95}] [expr {$x + 0.95}] [expr {$py + 0.95}]
        via 6 $x $py
    }
    vwire m7 $x [expr {[ucx 4] - 1.0}] [expr {$y + 1.0}] 2.0
    via 5 $x $y
    via 4 $x $y
}
set inm_x [ucx 1]
set stack_y 24.6
inm_drop $inm_x $stack_y
lappend vpoint(inm) $stack_y

# FEEDBACK RESISTOR R2
# straight, so LVS and the model see the drawn l; FB end on the left, beside the OUT pin
set r2_x -1.0
set r2_y 22.6
set r2_l 48
place rhigh XR2 [list w 0.5 l $r2_l bar 0 guard 0 doports 0] $r2_x $r2_y 270
set r2_cy [expr {$r2_y + 0.25}]
set r2_fb [expr {$r2_x + 0.19}]
set r2_inm [expr {$r2_x + $r2_l + 0.86 - 0.19}]

# inm end to the grid at column 11 on TopMetal2, as on the left
set inm_right [ucx 11]
set right_stack_y [expr {$r2_cy + 0.45}]
stack 2 3 $r2_inm $r2_cy
hwire m3 $inm_right $r2_inm $r2_cy 0.3
via 3 $inm_right $r2_cy
vwire m4 $inm_right [expr {$r2_cy - 0.2}] [expr {$right_stack_y + 0.2}] 0.4
inm_drop $inm_right $right_stack_y

# FB up the gap between columns 6 and 7, then left below R2 to its FB end
# Below R2 rather than over it: over the body it would couple FB to the inm end.
set fb_y [expr {$r2_y - 0.75}]
set pin_x -3.55
vwire m4 $c2_via_x [expr {$c2_via_y - 0.15}] [expr {$fb_y + 0.15}] 0.3
hwire m4 $r2_fb $c2_via_x $fb_y 0.3
vwire m4 $r2_fb [expr {$fb_y - 0.15}] [expr {$r2_cy + 0.15}] 0.3
stack 2 4 $r2_fb $r2_cy
hwire m4 $pin_x $r2_fb $r2_cy 0.3
label_pin FB m4 $pin_x [expr {$r2_cy - 0.15}] [expr {$pin_x + 0.6}] [expr {$r2_cy + 0.15}]

# OTA ROWS
# rows 1 and 2: input pair ABBA over BAAB, end dummies, tail halves
set A {sg13_lv_nmos 6 0.28 2 ta xa inm}
set B {sg13_lv_nmos 6 0.28 2 ta xb VREF}
set D {sg13_lv_nmos 6 0.28 2 VSS VSS VSS}
set T {sg13_lv_nmos 4 0.5 8 VSS ta IB}
proc dev {name spec} { linsert $spec 0 $name }

set row1 [mos_row n 24.0 0.5 0.8 [list \
    [dev XMD1 $D] [dev XM1a $A] [dev XM2a $B] [dev XM2b $B] [dev XM1b $A] [dev XMD2 $D] [dev XMTa $T]] \
    {VSS xa ta xb} {inm VREF IB VSS}]
set row2 [mos_row n [lindex $row1 0] 0.5 0.8 [list \
    [dev XMD3 $D] [dev XM2c $B] [dev XM1c $A] [dev XM1d $A] [dev XM2d $B] [dev XMD4 $D] [dev XMTb $T]] \
    {VSS xa ta xb} {inm VREF IB VSS}]

# row 3: NMOS mirror, cascodes and bias
set row3 [mos_row n [lindex $row2 0] 0.5 0.8 [list \
    {XMNCT sg13_lv_nmos 0.4 0.5 1 ntr VSS vbn} \
    {XMNCB sg13_lv_nmos 3.2 0.28 1 vbn ntr vbn} \
    {XMN3 sg13_lv_nmos 4 0.28 2 na OUT vbn} \
    {XMN5 sg13_lv_nmos 3 0.5 2 VSS na cb} \
    {XMN6 sg13_lv_nmos 3 0.5 2 VSS nb cb} \
    {XMN4 sg13_lv_nmos 4 0.28 2 nb cb vbn} \
    {XMB0 sg13_lv_nmos 2.35 0.5 1 IB VSS IB} \
    {XMR1 sg13_lv_nmos 4 0.5 1 vbp1 VSS IB} \
    {XMR2 sg13_lv_nmos 4 0.5 1 vbp2 VSS IB}] \
    {VSS OUT na nb cb IB vbp1 vbp2 vbn ntr} {vbn cb IB}]

# row 4: PMOS fold sources, cascodes and bias in one well
set row4 [mos_row p [lindex $row3 0] 0.5 0.8 [list \
    {XMPCT sg13_lv_pmos 2 0.35 1 VDD ptr vbp2} \
    {XMPCB sg13_lv_pmos 4 0.28 2 ptr vbp2 vbp2} \
    {XMP3 sg13_lv_pmos 5 0.28 4 xa OUT vbp2} \
    {XMP1 sg13_lv_pmos 5 0.35 18 VDD xa vbp1} \
    {XMP2 sg13_lv_pmos 5 0.35 18 VDD xb vbp1} \
    {XMP4 sg13_lv_pmos 5 0.28 4 xb cb vbp2} \
    {XMPB sg13_lv_pmos 5 0.35 2 VDD vbp1 vbp1} \
    {XMPR3 sg13_lv_pmos 5 0.35 2 VDD vbn vbp1}] \
    {xa xb OUT cb vbp1 vbn vbp2 ptr VDD} {vbp2 vbp1}]
set top [lindex $row4 0]

# OUTPUT DAMPING
# Rd on rppd, four series segments left of rows 3 and 4. The first (OUT) end stands beside XMN3
# and XMP3, so OUT stays short; the last (nd) end is at the bottom of the fourth segment.
set out_y [dict get [lindex $row3 1] OUT]
set rd_x -3.0
set rd_y [expr {$out_y + 0.6}]
set rd_l 20.5
set rd_pitch 2.0
set rd_bot [expr {$rd_y + 0.19}]
set rd_top [expr {$rd_y + $rd_l + 0.86 - 0.19}]
for {set k 0} {$k < 4} {incr k} {
    place rppd XRD[expr {$k + 1}] [list w 0.5 l $rd_l bar 0 guard 0 doports 0] \
        [expr {$rd_x - $k * $rd_pitch}] $rd_y
    set rd_cx($k) [expr {$rd_x + 0.25 - $k * $rd_pitch}]
}
hwire m2 $rd_cx(1) $rd_cx(0) $rd_top 0.3
hwire m2 $rd_cx(2) $rd_cx(1) $rd_bot 0.3
hwire m2 $rd_cx(3) $rd_cx(2) $rd_top 0.3
vwire m2 $rd_cx(0) $out_y [expr {$rd_y + 0.3}] 0.2
via 2 $rd_cx(0) $out_y
use_track OUT $out_y $rd_cx(0)

# OUT down the left edge to its pin beside FB
# Clear of rows 1 and 2: at x 6.2 it would run beside the inm vertical, in parallel with C2.
set out_pin_y [expr {$r2_cy + 0.75}]
via 3 $rd_cx(0) $out_y
vwire m4 $rd_cx(0) [expr {$out_pin_y - 0.15}] [expr {$out_y + 0.15}] 0.3
hwire m4 $pin_x $rd_cx(0) $out_pin_y 0.3
label_pin OUT m4 $pin_x [expr {$out_pin_y - 0.15}] [expr {$pin_x + 0.6}] [expr {$out_pin_y + 0.15}]
set nd_x $rd_cx(3)
set nd_y $rd_bot
stack 2 5 $nd_x $nd_y
via 5 $nd_x $nd_y

set cd_x 17.0
set cd_y [expr {$top - 29.2}]
place cap_cmim XCD {w 28 l 28 doports 0} $cd_x $cd_y
hwire m6 [expr {$nd_x - 0.8}] [expr {$cd_x + 2.0}] $nd_y 1.64
set cd_tab_y [expr {$cd_y + 14.6}]
rect m5 [expr {$cd_x + 29.0}] [expr {$cd_tab_y - 0.5}] [expr {$vss_x + 0.3}] [expr {$cd_tab_y + 0.5}]
via 4 $vss_x $cd_tab_y
lappend vpoint(VSS) $cd_tab_y

# TRACKS AND VERTICALS
array set vx [list VSS $vss_x inm $inm_x VREF 3.0 ta 14.9 xa 9.6 xb 19.0 \
    IB 24.0 cb 25.0 vbp1 26.0 vbp2 27.0 vbn 28.0 OUT 6.2]
set pins {VREF IB VSS}
foreach key [array names track] {
    lassign [split $key ,] net y
    set xs $track($key)
    if {[info exists vx($net)]} {
        lappend xs $vx($net)
        via 3 $vx($net) $y
        lappend vpoint($net) $y
    }
    hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y 0.3
}
foreach net [array names vx] {
    set ys $vpoint($net)
    if {[lsearch $pins $net] >= 0} { lappend ys [expr {$top + 1.0}] }
    vwire m4 $vx($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}
foreach net $pins {
    label_pin $net m4 [expr {$vx($net) - 0.15}] [expr {$top + 0.4}] [expr {$vx($net) + 0.15}] [expr {$top + 1.0}]
}
set vdd_y [dict get [lindex $row4 1] VDD]
label_pin VDD m3 0.5 [expr {$vdd_y - 0.15}] 1.5 [expr {$vdd_y + 0.15}]

# GDS
select top cell
puts "kabrel_shaper bbox [box values]"
gds write $out
gds_resistor_layers $out
quit -noprompt
