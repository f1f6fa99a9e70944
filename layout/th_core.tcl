# th_core layout: side p is drawn at x < 0 and mirrored into side n at x > 0

# Follower arrays: type, fingers, finger width, l, nets {d g s b} of an own-side
# unit, and the placement of one half from the centre outward (A own side, B other).
# Mi's six units a side take two cross-coupled rows, because no order of six in
# one row puts both sides on a common centroid. The d terminal takes the outer
# strips, so Mk and Mi put their rail there and keep the follower's d and out
# nodes on the fewer inner strips.
set follower {
    mk {n 6 5 0.5  {vss vbn d vss} AABBAABBAABBA}
    mn {n 8 5 0.3  {vdd out d vss} ABBA}
    mp1 {p 6 5 0.13 {d s out out}  AA}
    mp2 {p 6 5 0.13 {d s out out}  BB}
    mi1 {p 8 5 0.3 {vdd vbp out vdd} ABB}
    mi2 {p 8 5 0.3 {vdd vbp out vdd} BAA}
}

# Switch, dummies and small devices of one side: name type nf wf l d g s b.
# The feedthrough dummy that lands on this side's sampling node is drawn here,
# so that the sampling node stays short and the other side's input comes over.
set switch_core {
    mft  n 8 5 0.15 s vss ~vin vss
    msw  n 8 5 0.15 s g vin vss
    mcd  n 4 5 0.15 s hld s vss
}
# Bootswitch block of each side, in the two rows above the switch core, with
# its own trunks in a narrow alley just outside the core. The block's short nets
# stay inside it, and only g reaches back to the main switch. Devices ahead of the
# alley end at it, and the rest start past it. A cap line reads name c size top bottom.
set switch_ahead {
    mcc  n 1 4 0.13 cg vdd c2 vss
    mch  n 1 1 0.13 c2 hld vss vss
    mgp  n 3 8 0.13 g2 smp vss vss
    msn  n 1 5 0.13 smp trk vss vss
    cgc  c 2.0 trk g2
    mpre n 1 4 0.13 vdd trk m vss
    mprc n 1 4 0.13 g vdd m vss
    mgc  n 4 8 0.13 g vdd g2 vss
}
set switch_low {
    mbin n 2 4 0.13 vin g bot vss
    mx   n 2 3 0.13 x g bot vss
    mxk  n 1 2 0.13 x trk bot vss
    mbd  n 1 6 0.13 bot trk bot vss
    mkb  n 1 4 0.13 k trk bot vss
    mkc  n 1 4 0.13 pg vdd k vss
    mbg2 n 2 5 0.13 bot smp b2 vss
    mbg  n 2 8 0.13 b2 x vss vss
    mxn  n 1 4 0.13 vdd trkb x vss
}
set switch_high {
    mpass p 4 4 0.13 g pg top top
    mpp   p 1 2 0.13 pg g top top
    mcu   p 1 2 0.13 cg pg top top
    mc    p 4 5 0.13 top cg vdd top
    mxp   p 1 4 0.13 x trk vdd vdd
    msp   p 4 4 0.13 smp trk vdd vdd
    ck    c 7.3 trkb pg
}

# MIM capacitors: the sampling capacitors' size and order, and the boost
# capacitor with its bottom plate's load, drawn right after them
set cs_size 8.6
set cs_pattern ABBA
set switch_caps {
    cb  c 30.5 top bot
    cbp c 13.0 bot vss
}
set block_trunks {hld g trk trkb smp x pg bot top}

# Spacing rules used by hand. N-wells of different nets stand 1.9 um apart
# (NW.b1), which also keeps their generated nBuLay apart (NBL.c, NBL.d).
set unit_gap 1.2
set min_width 3.0
set well_gap 2.4
set cap_gap 1.5
set track_pitch 0.6
set trunk_pitch 0.8
set globals {vdd vss trk trkb hld hldb vbp vbn}
# Clock phases and the row whose channel each crosses the centre in (the
# capacitors are row 0). trk and trkb cross in different channels, because
# side by side over the whole width they load each other.
set clocks {trk 2 trkb 3 hld 2}

# Track order in every channel from the bottom. Side nets name their p half,
# and -vss is a supply shield that runs the channel's width. The two sides'
# nets lie either side of it, the sampling nodes next to their own followers'
# nets, which move with them, so that both see the same small load. The clock
# phases run on top, where the signal jumpers end below them.
set track_order {
    g_p pg_p top_p bot_p b2_p k_p x_p g2_p smp_p m_p cg_p c2_p
    {vinp vinn vss vbp d_p outp sp -vss sn outn d_n vbn vdd}
    trk trkb hld
}

# Every other channel takes the middle group upside down, so that each side's
# nets lie below and above the shield equally often
proc order {r} {
    set order {}
    foreach group $::track_order {
        if {[llength $group] > 1 && $r % 2} { set group [lreverse $group] }
        lappend order {*}$group
    }
    return $order
}

# Follower, sampling and clock nets keep a wider pitch to their neighbours;
# trk and trkb side by side at the normal pitch would load each other twice over
set quiet {sp sn outp outn d_p d_n trk trkb hld}
set quiet_pitch 1.2
set ports {vinp vinn outp outn trk trkb hld hldb vbp vbn vdd vss}

# Drawing helpers in um; sign mirrors x for the half being drawn
set sign 1

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$::sign * $x1}]
    set x2 [expr {$::sign * $x2}]
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via from metal n to n+1 with pads of w by h; w = 0 paints the cut only
proc via {n x y {w 0.4} {h 0.4}} {
    if {$w > 0} {
        foreach m [list $n [expr {$n + 1}]] {
            rect metal$m [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
        }
    }
    square via$n $x $y 0.2
}

proc stack {from to x y {w 0.4} {h 0.4}} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y $w $h }
}

proc pin {name layer x y} {
    set x [expr {$::sign * $x}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Net of one half: ~ takes the other side's net
proc net {name side} {
    if {[lsearch $::globals $name] >= 0} { return $name }
    if {[string index $name 0] eq "~"} {
        set name [string range $name 1 end]
        set side [expr {$side eq "p" ? "n" : "p"}]
    }
    if {$name in {s vin out}} { return $name$side }
    return ${name}_$side
}

# Connections waiting for their tracks: row, net, x, y of the M3 end
set links {}
proc link {row name x y {layer 3}} {
    lappend ::links [list $row $name [expr {$::sign * $x}] $y $layer]
}

# Transistor unit at u (inner edge), diffusion bottom at y0, with its tap below.
# Columns for the M4 jumpers, left to right: drain, bulk, gate, source, so
# that the quiet bulk runs between drain and gate.
proc unit {row type nf wf l d g s b side u y0} {
    set pitch [expr {$l + 0.38}]
    set span [expr {$nf * $pitch}]
    set width [expr {max($::min_width, $span + 0.5)}]
    set uc [expr {$u + $width / 2.0}]
    set name [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    # Vias cover only the middle 1 um of each finger, where the straps land, and
    # the contacts a little more, so that Metal1 still encloses the via ends (V1.c1).
    # Full-length strips add several fF between drain and source in every unit,
    # and the salicided diffusion carries the current along the rest of the finger.
    set cover [expr {min(100, int(ceil(100.0 / ($wf - 0.3))))}]
    set cell [magic::gencell_makecell sg13g2::$name w $wf l $l nf $nf \
        conn_gates 1 topc 1 botc 0 guard 0 diffcov [expr {min(100, $cover + 10)}] viasrc $cover viadrn $cover]
    set orient [expr {$::sign < 0 ? "h" : "0"}]
    # the generator centres the diffusion 0.095 um below the cell origin
    getcell $cell $orient child 0 0 parent [expr {$::sign * $uc}]um \
        [expr {$y0 + $wf / 2.0 + 0.095}]um

    set step [expr {($width - 0.6) / 3.0}]
    set col_d [expr {$u + 0.3}]
    set col_b [expr {$u + 0.3 + $step}]
    set col_g [expr {$u + 0.3 + 2 * $step}]
    set col_s [expr {$u + $width - 0.3}]
    set left [expr {$uc - $span / 2.0}]

    # drain and source straps on M3; single fingers strap both at one height, drain left
    set yd [expr {$cover < 100 ? $y0 + $wf / 2.0 - 0.27 : $y0 + 0.45}]
    set ys [expr {$nf == 1 ? $yd : $yd + ($cover < 100 ? 0.54 : 0.6)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$left + $k * $pitch}]
        if {$k % 2 == 0} { via 2 $x $yd 0 } else { via 2 $x $ys 0 }
    }
    set last_d [expr {$left + 2 * ($nf / 2) * $pitch}]
    set last_s [expr {$left + (2 * (($nf + 1) / 2) - 1) * $pitch}]
    rect metal3 [expr {min($col_d, $left) - 0.15}] [expr {$yd - 0.15}] [expr {$last_d + 0.15}] [expr {$yd + 0.15}]
    rect metal3 [expr {$left + $pitch - 0.15}] [expr {$ys - 0.15}] [expr {max($col_s, $last_s) + 0.15}] [expr {$ys + 0.15}]
    link $row [net $d $side] $col_d $yd
    link $row [net $s $side] $col_s $ys

    # gate bar
    set yg [expr {$y0 + $wf + 0.22}]
    via 2 $uc $yg 0
    # a single gate contact is under the Metal2 minimum area (M2.d)
    if {$nf == 1} { rect metal2 [expr {$uc - 0.4}] [expr {$yg - 0.1}] [expr {$uc + 0.4}] [expr {$yg + 0.1}] }
    rect metal3 [expr {min($uc - 0.25, $col_g - 0.15)}] [expr {$yg - 0.15}] [expr {max($uc + 0.25, $col_g + 0.15)}] [expr {$yg + 0.15}]
    link $row [net $g $side] $col_g $yg

    # tap below the device, 1 um tall as NBL.a asks of the kit's n-well ties
    set u1 [expr {$u + 0.1}]
    set u2 [expr {$u + $width - 0.1}]
    set yt [expr {$y0 - 1.1}]
    if {$type eq "n"} {
        rect psd $u1 [expr {$yt - 0.5}] $u2 [expr {$yt + 0.5}]
        rect psc [expr {$u1 + 0.07}] [expr {$yt - 0.43}] [expr {$u2 - 0.07}] [expr {$yt + 0.43}]
    } else {
        rect nwell [expr {$u - 0.25}] [expr {$yt - 0.75}] [expr {$u + $width + 0.25}] [expr {$y0 + $wf + 0.45}]
        rect nsd $u1 [expr {$yt - 0.5}] $u2 [expr {$yt + 0.5}]
        rect nsc [expr {$u1 + 0.07}] [expr {$yt - 0.43}] [expr {$u2 - 0.07}] [expr {$yt + 0.43}]
    }
    rect metal1 [expr {$u1 + 0.02}] [expr {$yt - 0.45}] [expr {$u2 - 0.02}] [expr {$yt + 0.45}]
    stack 1 3 $col_b $yt
    link $row [net $b $side] $col_b $yt
    return [expr {$u + $width}]
}

# MIM capacitor at u, bottom at y0; both plates come up to M4 at its top edge
proc mim {row size top bottom side u y0} {
    set plate [expr {$size + 1.2}]
    set uc [expr {$u + $plate / 2.0}]
    set yc [expr {$y0 + $plate / 2.0}]
    # makecell skips the generator's size check, whose 30 um limit would clip Cb
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    getcell $cell child 0 0 parent [expr {$::sign * $uc}]um ${yc}um
    set edge [expr {$yc + $plate / 2.0}]
    # top plate: TopMetal1 tab, TopVia1 onto a Metal5 island
    rect metal6 [expr {$uc - 0.9}] [expr {$edge - 1.6}] [expr {$uc + 0.9}] [expr {$edge + 2.0}]
    square via5 $uc [expr {$edge + 1.2}] 0.62
    square metal5 $uc [expr {$edge + 1.2}] 1.0
    via 4 $uc [expr {$edge + 1.2}]
    link $row [net $top $side] $uc [expr {$edge + 1.2}] 4
    # bottom plate: Metal5 tab
    set ub [expr {$uc + min(2.0, $plate / 2.0 - 0.3)}]
    rect metal5 [expr {$ub - 0.3}] [expr {$edge - 0.5}] [expr {$ub + 0.3}] [expr {$edge + 1.5}]
    via 4 $ub [expr {$edge + 1.2}]
    link $row [net $bottom $side] $ub [expr {$edge + 1.2}] 4
    return [expr {$u + $plate}]
}

# Unit lists of one half; follower arrays end in a dummy tied to its rail
proc array_units {key} {
    lassign [dict get $::follower $key] type nf wf l nets pattern
    set units {}
    foreach letter [split $pattern ""] {
        if {$letter eq "A"} { set n $nets } else { set n [lmap x $nets {
            expr {[lsearch $::globals $x] >= 0 ? $x : "~$x"}}] }
        lappend units [list $type $nf $wf $l {*}$n]
    }
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    lappend units [list $type $nf $wf $l $rail $rail $rail $rail]
    return $units
}

proc device_units {list} {
    set units {}
    while {[llength $list]} {
        set count [expr {[lindex $list 1] eq "c" ? 5 : 9}]
        lappend units [lrange $list 1 [expr {$count - 1}]]
        set list [lrange $list $count end]
    }
    return $units
}

proc gap {type} {
    switch $type { p { return $::well_gap } c { return $::cap_gap } default { return $::unit_gap } }
}

# A row of units from u outward. PMOS neighbours on one bulk net share their
# n-well, which saves the well's edge capacitance to the substrate.
proc place {row units side u y0 wmax} {
    set last ""
    foreach spec $units {
        lassign $spec type nf wf l d g s b
        if {$type eq "c"} {
            set y [expr {$y0 + $wmax + 0.22 - 1.2 - ($nf + 1.2)}]
            set u [expr {[mim $row $nf $wf $l $side $u $y] + $::cap_gap}]
            set last ""
            continue
        }
        set bulk [expr {$type eq "p" ? [net $b $side] : ""}]
        if {$bulk ne "" && $bulk eq $last} {
            set u [expr {$u - $::well_gap + $::unit_gap}]
            set bottom [expr {$y0 + $wmax - min($wf, $last_wf) - 1.85}]
            rect nwell [expr {$u - $::unit_gap - 0.3}] $bottom [expr {$u + 0.3}] [expr {$y0 + $wmax + 0.45}]
        }
        set u [expr {[unit $row {*}$spec $side $u [expr {$y0 + $wmax - $wf}]] + [gap $type]}]
        set last $bulk
        set last_wf $wf
    }
    return $u
}

proc array_width {units} {
    set u 0
    foreach spec $units {
        lassign $spec type nf wf l
        if {$type eq "c"} {
            set u [expr {$u + $nf + 1.2 + $::cap_gap}]
        } else {
            set u [expr {$u + max($::min_width, $nf * ($l + 0.38) + 0.5) + [gap $type]}]
        }
    }
    return $u
}

load th_core

# Rows from the bottom: capacitors, two NMOS rows, four PMOS rows. Mp's two
# rows cross-couple the sides, so that each side's units share two n-wells
# and still have a common centroid. Each row's channel of M3 tracks lies above it.
# A row reads kind, follower array, devices after it, devices ahead of the
# block alley, devices past it.
set rows {
    {caps {} {} {} switch_caps}
    {n mk {} {} {}}
    {n mn switch_core {} switch_low}
    {p mp1 {} switch_ahead switch_high}
    {p mp2 {} {} {}}
    {p mi1 {} {} {}}
    {p mi2 {} {} {}}
}

# Trunks on Metal5: the follower's own nets run down the centre line, which
# keeps their tracks as short as the arrays, the bootswitch's in its own alley,
# and the supplies in an alley outside everything.
set centre_trunks {vss s d out vbp}
set trunks {vss vdd}
set inner [expr {[llength $centre_trunks] * $trunk_pitch + $unit_gap / 2.0}]
set block_alley 0
foreach row [lrange $rows 1 end] {
    lassign $row kind key near ahead far
    if {$ahead eq "" && $far eq ""} continue
    set width [array_width [array_units $key]]
    if {$near ne ""} { set width [expr {$width + [array_width [device_units [set $near]]]}] }
    set block_alley [expr {max($block_alley, $inner + $width)}]
}
set block [expr {$block_alley + [llength $block_trunks] * $trunk_pitch + $unit_gap}]
set centre [expr {4 * ($cs_size + 1.2 + $cap_gap) + [array_width [device_units $switch_caps]]}]
foreach row [lrange $rows 1 end] {
    lassign $row kind key near ahead far
    set width [array_width [array_units $key]]
    if {$near ne ""} { set width [expr {$width + [array_width [device_units [set $near]]]}] }
    if {$far ne ""} { set width [expr {$block - $inner + [array_width [device_units [set $far]]]}] }
    set centre [expr {max($centre, $width)}]
}
set alley [expr {$inner + $centre}]

# Trunk positions in the alley of each half; global nets get one a side
set trunk_x {}
foreach side {p n} s {-1 1} {
    set k 0
    foreach name $trunks {
        dict lappend trunk_x [net $name $side] [expr {$s * ($alley + 0.4 + $k * $trunk_pitch)}]
        incr k
    }
    set k 0
    foreach name $centre_trunks {
        dict lappend trunk_x [net $name $side] [expr {$s * (0.4 + $k * $trunk_pitch)}]
        incr k
    }
    set k 0
    foreach name $block_trunks {
        dict lappend trunk_x [net $name $side] [expr {$s * ($block_alley + 0.4 + $k * $trunk_pitch)}]
        incr k
    }
}

# Tracks of one channel above row r, from y up: a side net shares its y with
# its mirror when neither crosses the centre line
proc channel {r y} {
    set spans {}
    foreach l $::links {
        lassign $l lr name x
        if {$lr != $r} continue
        dict lappend spans $name $x
    }
    dict for {name xs} $spans {
        if {[dict exists $::trunk_x $name]} { dict set spans $name [concat $xs [dict get $::trunk_x $name]] }
    }
    # both supplies run the channel's whole width as shields
    set all [concat {*}[dict values $spans]]
    set ends [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
    foreach name {vss vdd} {
        if {[dict exists $spans $name]} { set ends [concat $ends [dict get $spans $name]] }
        set ends [concat $ends [dict get $::trunk_x $name]]
        dict set spans $name [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
    set slots {}
    set paired {}
    dict for {name xs} $spans {
        set other [regsub {p$} $name n]
        if {$other ne $name && [dict exists $spans $other]
                && [tcl::mathfunc::max {*}$xs] < -0.3
                && [tcl::mathfunc::min {*}[dict get $spans $other]] > 0.3} {
            lappend slots [list $name $other]
            lappend paired $name $other
        }
    }
    foreach name [dict keys $spans] {
        if {$name ni $paired} { lappend slots [list $name] }
    }
    set order [order $r]
    set keyed {}
    foreach slot $slots {
        set k [lsearch $order [lindex $slot 0]]
        lappend keyed [list [expr {$k < 0 ? 999 : $k}] $slot]
    }
    foreach k [lsearch -all $order -*] {
        set name [string range [lindex $order $k] 1 end]
        lappend keyed [list $k [list -$name]]
    }
    set yt [expr {$y - $::track_pitch}]
    set last {}
    foreach entry [lsort -index 0 -integer [lsort -index 1 $keyed]] {
        set slot [lindex $entry 1]
        set wide [expr {[llength [lmap n [concat $last $slot] {expr {$n in $::quiet ? $n : [continue]}}]] > 0}]
        set yt [expr {$yt + ($wide ? $::quiet_pitch : $::track_pitch)}]
        set last $slot
        foreach name $slot {
            if {[string index $name 0] eq "-"} {
                set name [string range $name 1 end]
                set xs [list $ends]
                lappend ::shields [list $name $yt]
            } else {
                set xs [dict get $spans $name]
                # a clock crosses the centre once, and elsewhere reaches each
                # side from that side's trunk
                if {[dict exists $::clocks $name] && [dict get $::clocks $name] != $r} {
                    set xs [list [lmap x $xs {expr {$x < 0 ? $x : [continue]}}] \
                        [lmap x $xs {expr {$x > 0 ? $x : [continue]}}]]
                } else {
                    set xs [list $xs]
                }
                dict set ::track_y $r $name $yt
            }
            set ::sign 1
            foreach piece $xs {
                rect metal3 [expr {[tcl::mathfunc::min {*}$piece] - 0.15}] [expr {$yt - 0.15}] \
                    [expr {[tcl::mathfunc::max {*}$piece] + 0.15}] [expr {$yt + 0.15}]
            }
        }
    }
    set top [expr {$yt + $::track_pitch}]

    # jumpers up to the tracks
    foreach l $::links {
        lassign $l lr name x ly layer
        if {$lr != $r} continue
        set yt [dict get $::track_y $r $name]
        rect metal4 [expr {$x - 0.15}] [expr {$ly - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
        if {$layer == 3} { via 3 $x $ly 0 }
        via 3 $x $yt 0
    }
    return $top
}

set track_y {}
set shields {}
set y 0
set r 0
foreach row $rows {
    lassign $row kind key near ahead far
    foreach side {p n} s {-1 1} {
        set sign $s
        set u $inner
        if {$kind eq "caps"} {
            # tops aligned, so that the plates' jumpers stay short
            set height [tcl::mathfunc::max {*}[lmap unit [device_units [set $far]] {expr {[lindex $unit 1] + 1.2}}]]
            foreach letter [split $cs_pattern ""] {
                set node [expr {$letter eq "A" ? "s" : "~s"}]
                set u [expr {[mim $r $cs_size $node vss $side $u [expr {$y + $height - $cs_size - 1.2}]] + $cap_gap}]
            }
            foreach unit [device_units [set $far]] {
                lassign $unit type size top bottom
                set u [expr {[mim $r $size $top $bottom $side $u [expr {$y + $height - $size - 1.2}]] + $cap_gap}]
            }
        } else {
            set y0 [expr {$y + 1.9}]
            set units [array_units $key]
            if {$near ne ""} { lappend units {*}[device_units [set $near]] }
            set others {}
            foreach list [list $ahead $far] {
                if {$list ne ""} { lappend others {*}[device_units [set $list]] }
            }
            # every unit's gate bar level with the row's tallest, so that
            # short devices don't climb to the channel on long jumpers
            set wmax [tcl::mathfunc::max {*}[lmap unit [concat $units $others] {
                expr {[lindex $unit 0] eq "c" ? [continue] : [lindex $unit 2]}}]]
            place $r $units $side $inner $y0 $wmax
            if {$ahead ne ""} {
                set units [device_units [set $ahead]]
                place $r $units $side [expr {$block_alley - [array_width $units]}] $y0 $wmax
            }
            if {$far ne ""} { place $r [device_units [set $far]] $side $block $y0 $wmax }
        }
    }
    set sign 1
    set top 0
    foreach l $links {
        if {[lindex $l 0] == $r} { set top [expr {max($top, [lindex $l 3])}] }
    }
    set y [expr {[channel $r [expr {$top + 1.2}]] + 1.0}]
    incr r
}

# Trunks on Metal5 join each net's tracks through the rows
dict for {name xs} $trunk_x {
    set ys {}
    dict for {r tracks} $track_y {
        if {[dict exists $tracks $name]} { lappend ys [dict get $tracks $name] }
    }
    foreach shield $shields {
        if {[lindex $shield 0] eq $name} { lappend ys [lindex $shield 1] }
    }
    if {[llength $ys] < 2} continue
    foreach x $xs {
        rect metal5 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        # pads no taller than a track, so that stacks on neighbouring tracks keep apart
        foreach yt $ys { stack 3 5 $x $yt 0.5 0.3 }
    }
}

# Labels on the first track of each net: the ports, and the inner nets that
# benches probe (switch gates, sampling nodes, follower d nodes) under the
# names that they take in the extracted netlist. hldb has no load in the core.
set sign 1
rect metal3 -1.0 -2.0 1.0 -1.7
pin hldb metal3 0 -1.85
set probes {sp sp sn sn g_p xswp_g g_n xswn_g d_p xfp_d d_n xfn_d}
foreach name [concat $ports [dict keys $probes]] {
    if {$name eq "hldb"} continue
    dict for {r tracks} $track_y {
        if {![dict exists $tracks $name]} continue
        foreach l $links {
            lassign $l lr lname x
            if {$lr == $r && $lname eq $name} break
        }
        set y [dict get $tracks $name]
        if {[dict exists $clocks $name]} {
            set x 0
            set y [dict get $track_y [dict get $clocks $name] $name]
        }
        if {$name in $ports} {
            pin $name metal3 $x $y
        } else {
            box values ${x}um ${y}um ${x}um ${y}um
            label [dict get $probes $name] c metal3
        }
        break
    }
}

select top cell
puts "th_core bounding box [box values]"
save th_core
gds write th_core.gds
quit -noprompt
