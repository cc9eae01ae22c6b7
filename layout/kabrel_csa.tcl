source [file join [file dirname [info script]] common.tcl]

set out kabrel_csa.gds
cellname rename (UNNAMED) kabrel_csa
load kabrel_csa

# Metal5 links join the capacitors and resistors of the right-hand column to the tracks.

# MOS ROWS
# Device: name type w l nf even odd gate {switch 1 flip NETS}, w per finger, even and odd the
# nets of the source/drain columns from the left; switch marks a range switch (one finger,
# drawn here), whose flip nets leave on the gate side. A row is a list of groups
# {well x0 devices}: each group has its own tap strip (and for PMOS its own n-well) on the net
# well. N rows: gates on top,
# devices aligned at the bottom. P rows: the reverse, devices aligned at the top, so that a
# narrow device's drain column stays short. A net named - is an empty track, which keeps a
# sensitive net's track clear of its neighbours.

proc mos_row {kind y0 groups strip_nets gate_nets {cover 30}} {
    set maxw 0
    foreach g $groups {
        foreach d [lindex $g 2] { set maxw [expr {max($maxw, [lindex $d 2])}] }
    }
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
    set right 0
    foreach g $groups {
        lassign $g well x0 devices
        set x $x0
        set prev_sw 0
        foreach d $devices {
            lassign $d name type w l nf even odd gate opts
            if {$opts eq ""} { set opts {switch 0 flip {}} }
            set sw [dict get $opts switch]
            set flip [dict get $opts flip]
            # room for the gate stub beside a range switch
            if {($sw || $prev_sw) && $x > $x0} { set x [expr {$x + 1.0}] }
            set pitch [expr {$l + 0.38}]
            # Via1 on the track end of each column only (the shaper's lesson)
            if {$w < 1.0} {
                set c 100
            } elseif {$kind eq "n"} {
                set c +$cover
            } else {
                set c -$cover
            }
            # Under 0.3 um the generator's gate contact bar runs the gate's length 0.12 um from the
            # source and drain pads (M1.b): such a device gets one gate contact of our own, centred.
            set gx [expr {$x + 0.15 + $pitch / 2.0}]
            if {$sw} {
                # Range switch, drawn here: one finger with its source and drain contacts at
                # opposite ends, so that the two nets' metals never face each other.
                set dy [expr {$kind eq "n" ? $ay : $ay + $maxw - $w}]
                rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x $dy [expr {$x + 0.81}] [expr {$dy + $w}]
                if {$kind eq "n"} {
                    rect poly [expr {$x + 0.34}] [expr {$dy - 0.18}] [expr {$x + 0.47}] [expr {$dy + $w + 0.1}]
                    rect poly [expr {$gx - 0.25}] [expr {$dy + $w + 0.1}] [expr {$gx + 0.25}] [expr {$dy + $w + 0.6}]
                    rect pc [expr {$gx - 0.08}] [expr {$dy + $w + 0.32}] [expr {$gx + 0.08}] [expr {$dy + $w + 0.48}]
                } else {
                    rect poly [expr {$x + 0.34}] [expr {$dy - 0.1}] [expr {$x + 0.47}] [expr {$dy + $w + 0.18}]
                    rect poly [expr {$gx - 0.25}] [expr {$dy - 0.6}] [expr {$gx + 0.25}] [expr {$dy - 0.1}]
                    rect pc [expr {$gx - 0.08}] [expr {$dy - 0.48}] [expr {$gx + 0.08}] [expr {$dy - 0.32}]
                }
            } elseif {$kind eq "n"} {
                set dy $ay
                if {$w < 0.3} {
                    place $type $name [list w $w l $l nf $nf topc 0 botc 0 conn_gates 1 viagate 0 guard 0 doports 0 \
                        viasrc $c viadrn $c] $x [expr {$dy - 0.18}]
                    rect poly [expr {$gx - 0.25}] [expr {$dy + $w + 0.05}] [expr {$gx + 0.25}] [expr {$dy + $w + 0.6}]
                    rect pc [expr {$gx - 0.08}] [expr {$dy + $w + 0.32}] [expr {$gx + 0.08}] [expr {$dy + $w + 0.48}]
                } else {
                    place $type $name [list w $w l $l nf $nf topc 1 botc 0 conn_gates 1 viagate 0 guard 0 doports 0 \
                        viasrc $c viadrn $c] $x [expr {$dy - 0.18}]
                }
            } else {
                set dy [expr {$ay + $maxw - $w}]
                if {$w < 0.3} {
                    place $type $name [list w $w l $l nf $nf topc 0 botc 0 conn_gates 1 viagate 0 guard 0 doports 0 \
                        viasrc $c viadrn $c] [expr {$x - 0.31}] [expr {$dy - 0.36}]
                    rect poly [expr {$gx - 0.25}] [expr {$dy - 0.6}] [expr {$gx + 0.25}] [expr {$dy - 0.05}]
                    rect pc [expr {$gx - 0.08}] [expr {$dy - 0.48}] [expr {$gx + 0.08}] [expr {$dy - 0.32}]
                } else {
                    place $type $name [list w $w l $l nf $nf topc 0 botc 1 conn_gates 1 viagate 0 guard 0 doports 0 \
                        viasrc $c viadrn $c] [expr {$x - 0.31}] [expr {$dy - 0.37}]
                }
            }
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 == 0 ? $even : $odd}]
                set cx [expr {$x + 0.15 + $k * $pitch}]
                if {$sw} {
                    # a flipped net has its contacts at the gate end and leaves on the gate side
                    set far [expr {$net in $flip}]
                    if {$kind eq "n"} {
                        set yc [expr {$far ? $dy + $w - 0.55 : $dy + 0.35}]
                    } else {
                        set yc [expr {$far ? $dy + 0.55 : $dy + $w - 0.35}]
                    }
                    set ty [dict get [expr {$far ? $gate_y : $strip_y}] $net]
                    rect [expr {$kind eq "n" ? "ndc" : "pdc"}] [expr {$cx - 0.08}] [expr {$yc - 0.25}] [expr {$cx + 0.08}] [expr {$yc + 0.25}]
                    rect m1 [expr {$cx - 0.13}] [expr {$yc - 0.3}] [expr {$cx + 0.13}] [expr {$yc + 0.3}]
                    via 1 $cx $yc
                    vwire m2 $cx [expr {min($ty, $yc) - 0.1}] [expr {max($ty, $yc) + 0.1}] 0.2
                    via 2 $cx $ty
                    use_track $net $ty $cx
                    continue
                }
                set ty [dict get $strip_y $net]
                if {$kind eq "n"} {
                    vwire m2 $cx $ty [expr {$dy + 0.2}] 0.2
                    if {$w < 1.0 && $w >= 0.3} { vwire m1 $cx [expr {$dy - 0.25}] [expr {$dy + 0.2}] 0.3 }
                    if {$w < 0.3} { vwire m1 $cx [expr {$dy - 0.33}] [expr {$dy + 0.18}] 0.3 }
                } else {
                    vwire m2 $cx [expr {$dy + $w - 0.2}] $ty 0.2
                    if {$w < 0.3} { vwire m1 $cx $dy [expr {$dy + 0.5}] 0.3 }
                    # a 0.4 um column is below the Metal1 minimum area (M1.d): grown toward the track
                    if {$w >= 0.3 && $w < 0.5} { vwire m1 $cx [expr {$dy + $w - 0.2}] [expr {$dy + $w + 0.25}] 0.3 }
                }
                via 2 $cx $ty
                use_track $net $ty $cx
                if {$net eq $well} {
                    vwire m2 $cx $ty $tap_y 0.2
                    via 1 $cx $tap_y
                }
            }
            set gy [dict get $gate_y $gate]
            # with a flipped column the gate leaves on Metal1 to the left of the device
            set gs [expr {$sw ? $x - 0.95 : $gx}]
            if {$kind eq "n"} {
                set yb [expr {$dy + $w + 0.22}]
                vwire m1 $gx [expr {$yb - 0.08}] [expr {$yb + 0.55}] 0.2
                if {$sw} { hwire m1 $gs $gx [expr {$yb + 0.45}] 0.2 }
                via 1 $gs [expr {$yb + 0.5}]
                vwire m2 $gs [expr {$yb + 0.3}] [expr {$gy + 0.2}] 0.26
            } else {
                set yb [expr {$dy - 0.22}]
                vwire m1 $gx [expr {$yb - 0.55}] [expr {$yb + 0.08}] 0.2
                if {$sw} { hwire m1 $gs $gx [expr {$yb - 0.45}] 0.2 }
                via 1 $gs [expr {$yb - 0.5}]
                vwire m2 $gs [expr {$gy - 0.2}] [expr {$yb - 0.3}] 0.26
            }
            via 2 $gs $gy
            use_track $gate $gy $gs
            set x [expr {$x + [width_of $l $nf] + 0.8}]
            set prev_sw $sw
        }
        set x1 [expr {$x - 0.8}]
        set right [expr {max($right, $x1 + 1.3)}]
        if {$kind eq "n"} {
            ptap [expr {$x0 - 0.8}] [expr {$x1 + 0.8}] $tap_y
        } else {
            ntap [expr {$x0 - 0.8}] [expr {$x1 + 0.8}] $tap_y
            rect nwell [expr {$x0 - 1.3}] [expr {$ay - 0.6}] [expr {$x1 + 1.3}] [expr {$tap_y + 0.9}]
        }
        set wy [dict get $strip_y $well]
        foreach tx [list [expr {$x0 - 0.5}] [expr {$x1 + 0.5}]] {
            via 1 $tx $tap_y
            vwire m2 $tx [expr {min($wy, $tap_y)}] [expr {max($wy, $tap_y)}] 0.2
            via 2 $tx $wy
            use_track $well $wy $tx
        }
    }
    return [list $top $strip_y $gate_y $right]
}

# CONNECTIONS TO THE VERTICALS
# A Metal5 link from x to the net's vertical at y, with Via4 onto the vertical.
proc link {net x y {which 0}} {
    global vx vpoint
    set v [lindex $vx($net) $which]
    hwire m5 $x $v $y 0.6
    via 4 $v $y
    lappend vpoint($net) $y
}

# MIM cap cell of side s (MIM s-1.2) at (x0, y0): top plate (TopMetal1) out to the left at ytop
# through TopVia1 0.81 um or more from the MIM, bottom plate (Metal5) out to the left at ybot.
# With a cell side s the outlets leave to the right instead.
proc cap_top_out {x0 ytop {s 0}} {
    if {$s > 0} {
        set e [expr {$x0 + $s}]
        hwire m6 [expr {$e - 1.5}] [expr {$e + 2.2}] $ytop 1.64
        via 5 [expr {$e + 1.2}] $ytop
        rect m5 [expr {$e + 0.8}] [expr {$ytop - 0.4}] [expr {$e + 1.6}] [expr {$ytop + 0.4}]
        return [expr {$e + 1.2}]
    }
    hwire m6 [expr {$x0 - 2.2}] [expr {$x0 + 1.5}] $ytop 1.64
    via 5 [expr {$x0 - 1.2}] $ytop
    rect m5 [expr {$x0 - 1.6}] [expr {$ytop - 0.4}] [expr {$x0 - 0.8}] [expr {$ytop + 0.4}]
    return [expr {$x0 - 1.2}]
}
proc cap_bot_out {x0 ybot {s 0}} {
    if {$s > 0} {
        set e [expr {$x0 + $s}]
        hwire m5 [expr {$e - 0.5}] [expr {$e + 1.2}] $ybot 0.6
        return [expr {$e + 1.2}]
    }
    hwire m5 [expr {$x0 - 1.2}] [expr {$x0 + 0.5}] $ybot 0.6
    return [expr {$x0 - 1.2}]
}

# RESISTOR CHAINS
# A long rhigh drawn as straight segments in series (LVS merges them): nseg segments of length
# seg at pitch p from x0, joined on Metal1 at alternate ends; returns the two terminal heads.
proc rchain {name nseg seg x0 y0 p} {
    set head_b [expr {$y0 + 0.19}]
    set head_t [expr {$y0 + $seg + 0.86 - 0.19}]
    for {set k 0} {$k < $nseg} {incr k} {
        set x [expr {$x0 + $k * $p}]
        place rhigh ${name}_[expr {$k + 1}] [list w 0.5 l $seg bar 0 guard 0 doports 0] $x $y0
        if {$k > 0} {
            set hy [expr {$k % 2 == 1 ? $head_t : $head_b}]
            hwire m1 [expr {$x - $p + 0.25}] [expr {$x + 0.25}] $hy 0.36
            hwire m2 [expr {$x - $p + 0.25}] [expr {$x + 0.25}] $hy 0.36
        }
    }
    set last [expr {$x0 + ($nseg - 1) * $p + 0.25}]
    set last_y [expr {$nseg % 2 == 1 ? $head_t : $head_b}]
    return [list [expr {$x0 + 0.25}] $head_b $last $last_y]
}

# VERTICALS
# The C_F row fixes FB, fs, IN and two VSS verticals (under their own plates or by a dummy).
# Nets of the feedback rows alone (fc, vgc) and of the gain rows alone (x, LOOP, OUT, vc3) have
# their verticals by their devices; the others stand right of the C_F row.
set pitch 3.70
proc ucx {c} { expr {$c * $::pitch + 1.5} }
array set vx [list \
    VSS [list [ucx 0] [ucx 5] 41.4] FB [ucx 1] fs [ucx 4] IN [ucx 3] fc -1.0 vgc 8.0 \
    x 16.6 LOOP 21.0 OUT 24.0 vc3 22.6 \
    VDD [list 23.4 40.6] vgf 24.6 vr 25.4 nh 26.2 rb 27.0 RANGE 27.8 \
    ng 29.4 ng0 35.0 vpb 31.0 vbw 31.8 \
    vbn 35.8 vbpf 36.6 vbp 37.4 IB 38.2 vbf 39.0]

# ======================================================================
# FEEDBACK NETWORK
# Rows F1 (NMOS) and F2 (PMOS) under the C_F row, XCG left of them, XCC over F1. Everything between
# IN, FB and the range switch, R_F and its bias, is drawn here and can be redrawn alone.
# ======================================================================

# row F1: range switches, holders, R_F gate return, replica sinks
# The switches' FB columns are short, on the near side; fs and fc leave on the gate side.
set f1 [mos_row n 0.0 [list [list VSS 2.2 {
    {XSWN sg13_lv_nmos 3 0.13 1 fs FB RANGE {switch 1 flip fs}}
    {XSCN sg13_lv_nmos 4 0.13 1 FB fc RANGE {switch 1 flip fc}}
    {XCHL sg13_lv_nmos 0.3 0.13 1 fc vr rb}
    {XHLD sg13_lv_nmos 0.3 0.13 1 fs nh rb}
    {XINN sg13_lv_nmos 0.3 0.13 1 VSS rb RANGE}
    {XRG sg13_lv_nmos 0.15 2 1 vgc vgf ng}
    {XRG2 sg13_lv_nmos 0.15 2 1 vgf vgc ng0}
    {XRFS sg13_lv_nmos 0.8 4 1 VSS vgf vbw}
    {XPBS sg13_lv_nmos 0.8 4 1 VSS vpb vbw}
    {XM1RS sg13_lv_nmos 10 1 1 VSS vr vbw}}]] \
    {fs VSS fc vr nh - vgc - vgf vpb rb - FB} {fs fc RANGE rb - ng - ng0 - vbw}]

# row F2: R_F and its replica in an n-well on vr, the gate followers in wells on their sources,
# switch PMOS (by the FB vertical) and bias on VDD. XRFD's IN column lands under the IN vertical.
set f2 [mos_row p [expr {[lindex $f1 0] + 1.0}] [list \
    [list VDD 1.8 {
        {XSWP sg13_lv_pmos 6 0.13 1 fs FB rb {switch 1 flip fs}}
        {XSCP sg13_lv_pmos 8 0.13 1 FB fc rb {switch 1 flip fc}}}] \
    [list vr [expr {[ucx 3] - 0.15}] {
        {XRFD sg13_lv_pmos 0.6 0.3 1 IN rm vgf}
        {XRF sg13_lv_pmos 0.2 2 1 rm FB vgc}
        {XHLR sg13_lv_pmos 0.2 2 1 vr nh vgf}}] \
    [list ng 25.2 {{XRGF sg13_lv_pmos 1 1 1 VSS ng vgc}}] \
    [list VDD 31.4 {
        {XRGM sg13_lv_pmos 0.4 2 1 VDD ng vpb}
        {XRGM2 sg13_lv_pmos 0.4 2 1 VDD ng0 vpb}}] \
    [list ng0 42.1 {{XRGF2 sg13_lv_pmos 1 1 1 VSS ng0 vgf}}] \
    [list vr 48.3 {{XRFR sg13_lv_pmos 8.5 2 4 vr vgf vgf}}] \
    [list VDD 62.6 {
        {XINP sg13_lv_pmos 0.6 0.13 1 VDD rb RANGE}
        {XM1R sg13_lv_pmos 3 0.13 1 VDD vr vr}
        {XPBD sg13_lv_pmos 10 2 2 VDD vpb vpb}}]] \
    {FB - VSS rb vgf vr rm ng nh ng0 vpb VDD IN} {vgc - vgf rb RANGE vr vpb fc fs}]

# C_F ROW
# Dummy, C_F1 (FB), C_F2-4 (fs), dummy at a 3.70 um pitch (room for a Metal5 shield in a gap).
# IN joins the top plates on TopMetal1 and leaves above C_F3 (fs), so that no IN wire passes
# by the FB plate; its vertical runs under C_F3 to R_F.
set cf_y [expr {[lindex $f2 0] + 1.8}]
set unit {w 1.65 l 1.65 wmin 1.65 lmin 1.65 doports 0}
set names {XCFD1 XCF1 XCF2 XCF3 XCF4 XCFD2}
for {set c 0} {$c < 6} {incr c} {
    place cap_cmim [lindex $names $c] $unit [expr {$c * $pitch + 0.075}] [expr {$cf_y + 0.075}]
}
set cf_cy [expr {$cf_y + 1.5}]
set pad_y [expr {$cf_y - 1.2}]

# dummies: both plates to VSS below the unit
foreach c {0 5} which {0 1} {
    vwire m6 [ucx $c] $cf_cy [expr {$pad_y - 1.0}] 1.64
    rect m5 [expr {[ucx $c] - 0.5}] [expr {$pad_y - 0.4}] [expr {[ucx $c] + 0.5}] [expr {$cf_y + 0.5}]
    via 5 [ucx $c] $pad_y
    via 4 [ucx $c] $pad_y
    lappend vpoint(VSS) $pad_y
}

# bottom plates: C_F1 to FB, C_F2-4 joined by tabs to fs
rect m5 [expr {[ucx 1] - 0.5}] [expr {$pad_y - 0.4}] [expr {[ucx 1] + 0.5}] [expr {$cf_y + 0.5}]
via 4 [ucx 1] $pad_y
lappend vpoint(FB) $pad_y
foreach c {2 3} {
    rect m5 [expr {$c * $pitch + 2.9}] [expr {$cf_cy - 0.5}] [expr {($c + 1) * $pitch + 0.1}] [expr {$cf_cy + 0.5}]
}
rect m5 [expr {[ucx 4] - 0.5}] [expr {$pad_y - 0.4}] [expr {[ucx 4] + 0.5}] [expr {$cf_y + 0.5}]
via 4 [ucx 4] $pad_y
lappend vpoint(fs) $pad_y

# VSS shield on Metal5 between the C_F1 (FB) and C_F2 (fs) plates, joined to the first dummy
# above the row: it takes the plate-to-plate coupling, which in range A adds to C_F
set sh_x [expr {2 * $pitch - 0.35}]
rect m5 [expr {$sh_x - 0.1}] [expr {$cf_y + 0.2}] [expr {$sh_x + 0.1}] [expr {$cf_y + 4.2}]
rect m5 [ucx 0] [expr {$cf_y + 3.8}] [expr {$sh_x + 0.1}] [expr {$cf_y + 4.2}]
rect m5 [expr {[ucx 0] - 0.5}] [expr {$cf_y + 2.5}] [expr {[ucx 0] + 0.5}] [expr {$cf_y + 4.2}]

# top plates: IN
hwire m6 [ucx 1] [ucx 4] $cf_cy 1.64
set in_x $vx(IN)
set in_y [expr {$cf_y + 4.2}]
vwire m6 $in_x $cf_cy [expr {$in_y + 1.0}] 1.64
via 5 $in_x $in_y
rect m5 [expr {$in_x - 0.4}] [expr {$in_y - 0.4}] [expr {$in_x + 0.4}] [expr {$in_y + 0.4}]
via 4 $in_x $in_y
lappend vpoint(IN) $in_y
set cf_top [expr {$in_y + 0.6}]

# ======================================================================
# GAIN STAGE AND BIAS
# ======================================================================

# row G2: input device, load, bias PMOS; XM1's gate contact under the IN vertical
set g2 [mos_row p $cf_top [list [list VDD [expr {[ucx 3] - 0.405}] {
    {XM1 sg13_lv_pmos 5 0.13 6 VDD x IN}
    {XM4 sg13_lv_pmos 6 1.5 2 VDD LOOP vbpf}
    {XMPC sg13_lv_pmos 6 1.5 4 VDD vc3 vbpf}
    {XMPB sg13_lv_pmos 6 1.5 2 VDD vbp vbp}
    {XMPW sg13_lv_pmos 6 1.5 1 VDD vbw vbp}}]] \
    {x - VDD - LOOP - vc3 vbp vbw} {IN vbpf vbp}]

# row G1: fold sinks, cascode, booster, follower
# XMGB, XM3 and XMF stand over XM1 and XM4, so that x and LOOP are short; their tracks are
# kept apart.
set g1 [mos_row n [expr {[lindex $g2 0] + 1.0}] [list [list VSS -3.0 {
    {XM2a sg13_lv_nmos 1.5 1 4 VSS x vbn}
    {XM2b sg13_lv_nmos 1.5 1 4 VSS x vbn}
    {XM2c sg13_lv_nmos 1.5 1 4 VSS x vbn}
    {XMGB sg13_lv_nmos 6 0.5 3 VSS vc3 x}
    {XM3 sg13_lv_nmos 4 0.3 1 x LOOP vc3}
    {XMF sg13_lv_nmos 5 0.5 5 VDD OUT LOOP}}]] \
    {VSS - x - VDD - LOOP - OUT vc3} {x vbn vc3 LOOP}]

# row G3: follower sink and the IB mirror
set g3 [mos_row n [lindex $g1 0] [list [list VSS 10.0 {
    {XMFS sg13_lv_nmos 10 1 10 VSS OUT vbf}
    {XMBW sg13_lv_nmos 10 1 2 VSS vbw vbw}
    {XMB0 sg13_lv_nmos 1.5 1 1 VSS IB IB}
    {XMB1 sg13_lv_nmos 1.5 1 1 VSS vbp IB}}]] \
    {VSS OUT vbw IB vbp} {vbf vbw IB}]
set top [lindex $g3 0]

set f_right [expr {max([lindex $f1 3], [lindex $f2 3])}]
set g_right 0
foreach r [list $g2 $g1 $g3] { set g_right [expr {max($g_right, [lindex $r 3])}] }
set xr [expr {max($g_right + 2.0, 44.0)}]

# ======================================================================
# FEEDBACK CAPACITORS
# ======================================================================
# XCG (FB on top, vgc below) left of F1, by the FB and vgc verticals; XCC (fc on top, VSS
# below) over the right end of F1, where only bias tracks run.
set cg_x -12.5
set cg_y 12.0
place cap_cmim XCG {w 7 l 7 doports 0} $cg_x $cg_y
link FB [cap_top_out $cg_x [expr {$cg_y + 4.3}] 8.2] [expr {$cg_y + 4.3}]
link vgc [cap_bot_out $cg_x [expr {$cg_y + 1.2}] 8.2] [expr {$cg_y + 1.2}]

set cc_x [expr {[lindex $f1 3] + 3.2}]
set cc_y 1.0
place cap_cmim XCC {w 12 l 12 doports 0} $cc_x $cc_y
link fc [cap_top_out $cc_x [expr {$cc_y + 6.5}]] [expr {$cc_y + 6.5}]
link VSS [cap_bot_out $cc_x [expr {$cc_y + 3.0}]] [expr {$cc_y + 3.0}] 1

# ======================================================================
# BIAS FILTERS (right of the gain rows)
# ======================================================================
# Three rhigh 0.5 x 135 um, each 6 straight segments of 22.5 um; XCFW over them, XCFN and
# XCFP below.
set rf_y [expr {[lindex $g2 0] + 2.0}]
set rp 1.4
set k 0
foreach name {XRFN XRFW XRFP} a {IB vbw vbp} b {vbn vbf vbpf} {
    lassign [rchain $name 6 22.5 [expr {$xr + 0.5 + $k * 6 * $rp}] $rf_y $rp] ax ay bx by
    set la [expr {$rf_y - 2.0 - 2 * $k * 1.2}]
    set lb [expr {$la - 1.2}]
    vwire m2 $ax $la $ay 0.3
    stack 2 5 $ax $la
    link $a $ax $la
    vwire m2 $bx $lb $by 0.3
    stack 2 5 $bx $lb
    link $b $bx $lb
    incr k
}

set cw_y [expr {$rf_y - 1.0}]
place cap_cmim XCFW {w 25 l 25 doports 0} [expr {$xr + 1.5}] $cw_y
# link at the top edge, above the resistor heads
set cw_x [expr {$xr + 1.5}]
link vbf [cap_top_out $cw_x [expr {$cw_y + 20.0}]] [expr {$cw_y + 20.0}]
link VSS [cap_bot_out $cw_x [expr {$cw_y + 25.0}]] [expr {$cw_y + 25.0}] 2

# XCFP below the resistor links, right of G2; XCFN lower, over the right end of F2, which its
# VSS plate shields
set cp_y [expr {$rf_y - 8.0 - 1.5 - 13.2}]
place cap_cmim XCFP {w 12 l 12 doports 0} $cw_x $cp_y
link VDD [cap_top_out $cw_x [expr {$cp_y + 8.0}]] [expr {$cp_y + 8.0}] 1
link vbpf [cap_bot_out $cw_x [expr {$cp_y + 2.0}]] [expr {$cp_y + 2.0}]
set cn_y [expr {$cp_y - 13.2 - 2.0}]
place cap_cmim XCFN {w 12 l 12 doports 0} $cw_x $cn_y
link vbn [cap_top_out $cw_x [expr {$cn_y + 8.0}]] [expr {$cn_y + 8.0}]
link VSS [cap_bot_out $cw_x [expr {$cn_y + 2.0}]] [expr {$cn_y + 2.0}] 2

# ======================================================================
# TRACKS, VERTICALS AND PORTS
# ======================================================================
foreach key [array names track] {
    lassign [split $key ,] net y
    set xs $track($key)
    if {[info exists vx($net)]} {
        foreach v $vx($net) {
            lappend xs $v
            via 3 $v $y
        }
        lappend vpoint($net) $y
    } elseif {[llength [array names track $net,*]] > 1} {
        puts "no vertical for $net"
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.6)}]
    hwire m3 $x1 $x2 $y 0.3
}
set pins {IN OUT LOOP FB RANGE IB VDD VSS}
foreach net [array names vx] {
    set ys $vpoint($net)
    if {$net in {RANGE IB VDD VSS}} { lappend ys [expr {$top + 1.0}] }
    foreach v $vx($net) {
        vwire m4 $v [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    }
}
foreach net {RANGE IB VDD VSS} {
    set v [lindex $vx($net) 0]
    label_pin $net m4 [expr {$v - 0.15}] [expr {$top + 0.4}] [expr {$v + 0.15}] [expr {$top + 1.0}]
}
# LOOP and OUT labelled at the top of their own verticals (no extra wire on the loop)
foreach net {LOOP OUT} {
    set ymax [tcl::mathfunc::max {*}$vpoint($net)]
    label_pin $net m4 [expr {$vx($net) - 0.15}] [expr {$ymax - 0.6}] [expr {$vx($net) + 0.15}] $ymax
}
label_pin IN m4 [expr {$in_x - 0.15}] [expr {$in_y + 0.3}] [expr {$in_x + 0.15}] [expr {$in_y + 0.9}]
label_pin FB m4 [expr {[ucx 1] - 0.15}] [expr {$pad_y - 1.0}] [expr {[ucx 1] + 0.15}] [expr {$pad_y - 0.4}]

# GDS
select top cell
puts "kabrel_csa rows F1 [lindex $f1 0] F2 [lindex $f2 0] CF $cf_y G2 [lindex $g2 0] G1 [lindex $g1 0] G3 $top xr $xr"
puts "kabrel_csa bbox [box values]"
gds write $out
gds_resistor_layers $out
quit -noprompt
