# First integrator of the modulator, drawn with the kit's own generators and routed by hand

set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout/int1.gds
file mkdir [file dirname $out]

drc off
snap internal
cellname rename (UNNAMED) scratch

# Shapes

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# A via of one cut, or a stack from metal a to metal b (1 to 7), each level with a metal pad
# wider than Magic's contact: Magic puts the cut on its own grid, not in the middle of the box.
set viasize {1 {0.3 0.5} 2 {0.3 0.5} 3 {0.3 0.5} 4 {0.3 0.5} 5 {0.7 1.7} 6 {2.0 2.6}}
proc via {a b x y} {
    global viasize
    for {set m [expr {min($a, $b)}]} {$m < max($a, $b)} {incr m} {
        lassign [dict get $viasize $m] cut pad
        set h [expr {$pad / 2.0}]
        rect m$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        rect m[expr {$m + 1}] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        set h [expr {$cut / 2.0}]
        rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc pin {name layer x y {w 0.6}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $name c $layer
}

# Devices. Each kit cell is made once for its parameters and placed by its centre.

set made {}
proc gen {type params} {
    global made
    set key [list $type {*}$params]
    if {[dict exists $made $key]} { return [dict get $made $key] }
    set here [cellname list self]
    load scratch
    box values 0 0 0 0
    magic::gencell sg13g2::$type probe {*}$params
    select cell probe
    set def [instance list celldef]
    delete
    load $here
    dict set made $key $def
    return $def
}

proc place {def name x y} {
    box values $x $y $x $y
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}

# MOS placed by its centre. Strips alternate drain (even) and source (odd) from the left.
# Gates are contacted top and bottom, the contacts joined in Metal1.
proc mos {type name w l nf x y} {
    set def [gen sg13_$type [list w $w l $l nf $nf topc 1 botc 1 conn_gates 1 viagate 0 viasrc 100 viadrn 100 doports 0]]
    place $def $name $x $y
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $strips
}

proc even {list} { set r {}; foreach {a b} $list { lappend r $a }; return $r }
proc odd {list} { set r {}; foreach {a b} $list { if {$b ne ""} { lappend r $b } }; return $r }

# Top gate contact row of a MOS of width w centred at y
proc gatey {w y} { return [expr {$y + $w / 2.0 + 0.22}] }
proc gatelow {w y} { return [expr {$y - $w / 2.0 - 0.22}] }

# Gate taken out on Metal1 to xg beside the device, then up to metal m
proc gate_out {strips w y xg m {side top}} {
    set gy [expr {$side eq "top" ? [gatey $w $y] : [gatelow $w $y]}]
    set x0 [lindex $strips 0]
    set x1 [lindex $strips end]
    hwire m1 $gy [expr {min($xg, $x0)}] [expr {max($xg, $x1)}] 0.16
    rect m1 [expr {$xg - 0.2}] [expr {$gy - 0.2}] [expr {$xg + 0.2}] [expr {$gy + 0.2}]
    via 1 $m $xg $gy
    return $gy
}

# Well taps: a row of contacts on diffusion, with its Metal1
proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}]
    set cont [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}]
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.15}] [expr {$x2 - 0.07}] [expr {$y + 0.15}]
    hwire m1 $y [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] 0.4
}

# Transmission gate: cells/tgate.sch, nmos 12u/0.45u ng=2 and pmos 24u/0.45u ng=4.
# Pins a, b, en and enb are Metal4 lines out of the top edge at the x of tgpin.
# AVSS (bottom) and AVDD (top) are Metal1 and Metal3 rails that join by abutment.
set tgpin {en -3.3 enb -2.4 b -1.2 a 0.0}
set tgbox {-3.8 -5.2 2.6 14.0}
proc tgate_cell {} {
    global tgpin tgbox
    cellname create tgate
    load tgate
    lassign $tgbox left bottom right top

    set n [mos hv_nmos n 6 0.45 2 0.83 0]
    set p [mos hv_pmos p 6 0.45 4 0 8.0]

    # a on n strips 0 and 2 and p strips 0, 2, 4; b on n strip 1 and p strips 1 and 3
    foreach x [list [lindex $n 0] [lindex $n 1] [lindex $n 2]] { vwire m2 $x 0 8.0 0.2 }
    hwire m3 9.6 [lindex $p 0] [lindex $p 4] 0.4
    foreach x [even $p] { via 2 3 $x 9.6 }
    hwire m3 6.4 [expr {[lindex $tgpin 5] - 0.2}] [lindex $p 3] 0.4
    foreach x [odd $p] { via 2 3 $x 6.4 }

    set gy [gate_out $n 6 0 [dict get $tgpin en] 4]
    vwire m4 [dict get $tgpin en] $gy $top 0.3
    set gy [gate_out $p 6 8.0 [dict get $tgpin enb] 4]
    vwire m4 [dict get $tgpin enb] $gy $top 0.3
    via 3 4 [dict get $tgpin a] 9.6
    vwire m4 [dict get $tgpin a] 9.6 $top 0.3
    via 3 4 [dict get $tgpin b] 6.4
    vwire m4 [dict get $tgpin b] 6.4 $top 0.3

    # wells, taps and rails
    rect nwell $left 4.2 $right $top
    tap p [expr {$left + 0.3}] [expr {$right - 0.3}] -4.4
    tap n [expr {$left + 0.8}] [expr {$right - 0.8}] 12.8
    hwire m1 -4.4 $left $right 0.6
    hwire m1 12.8 $left $right 0.6
    foreach {y} {-4.4 12.8} {
        hwire m3 $y $left $right 0.8
        for {set x [expr {$left + 0.6}]} {$x < $right - 0.5} {set x [expr {$x + 1.2}]} { via 1 3 $x $y }
    }
    foreach {name layer x y} [list avss m1 [expr {$left + 1}] -4.4 avdd m1 [expr {$left + 1}] 12.8] {
        box values [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        label $name c $layer
    }
    foreach {name x} $tgpin {
        box values [expr {$x - 0.15}] [expr {$top - 0.5}] [expr {$x + 0.15}] [expr {$top - 0.2}]
        label $name c m4
    }
    box values $left $bottom $right $top
    property FIXED_BBOX [box values]
}

# Channels and trunks. A channel is a set of Metal3 tracks, one a net, beside a row of
# devices. Strips and gates reach their track on Metal2; each track runs on to its net's
# Metal4 trunk at the side of the block, where the trunk's via is.
set chans {}
set trunks {}
proc chan {name y dir nets} {
    global chans
    set d {}
    foreach net $nets {
        dict set d $net [list $y 1e9 -1e9]
        set y [expr {$y + $dir * 0.9}]
    }
    dict set chans $name $d
}
proc ty {ch net} { return [lindex [dict get $::chans $ch $net] 0] }
proc reach {ch net x} {
    global chans
    lassign [dict get $chans $ch $net] y lo hi
    dict set chans $ch $net [list $y [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
proc trunk {net x} { dict set ::trunks $net [list $x 1e9 -1e9] }
proc on_trunk {net y} {
    global trunks
    lassign [dict get $trunks $net] x lo hi
    via 3 4 $x $y
    dict set trunks $net [list $x [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
}

# Metal2 from each strip at y0 to the net's track, with a via there
proc to_track {ch net xs y0} {
    set y [ty $ch $net]
    foreach x $xs {
        vwire m2 $x $y0 $y 0.2
        via 2 3 $x $y
        reach $ch $net $x
    }
}

# Tracks drawn from their last strip to the trunk; nets with no trunk stay in the channel
proc close_chan {ch {w 0.4}} {
    global chans trunks
    dict for {net v} [dict get $chans $ch] {
        lassign $v y lo hi
        if {$hi < $lo} continue
        if {[dict exists $trunks $net]} {
            set x [lindex [dict get $trunks $net] 0]
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
            on_trunk $net $y
        }
        hwire m3 $y $lo $hi $w
    }
}

proc draw_trunks {{w 0.5}} {
    dict for {net v} $::trunks {
        lassign $v x lo hi
        if {$hi >= $lo} { vwire m4 $x $lo $hi $w }
    }
}

# A row of MOS segments from strip x0, gap um between segments. Each segment is
# {name type w l nf up down gate side}: odd strips go to net up in channel chu (or to down
# when up is empty), even strips to down in chd, and the gate from its top or bottom
# contact row to its net in chu or chd.
proc segrow {chu chd y0 x0 gap segs} {
    set x $x0
    foreach seg $segs {
        lassign $seg name type w l nf up down gate side
        set pitch [expr {$l + 0.38}]
        set strips [mos $type $name $w $l $nf [expr {$x + $nf * $pitch / 2.0}] $y0]
        set xg [expr {[lindex $strips 0] - 0.8}]
        if {$up eq ""} {
            to_track $chd $down $strips $y0
        } else {
            to_track $chu $up [odd $strips] $y0
            to_track $chd $down [even $strips] $y0
        }
        if {$side eq "top"} {
            set gy [gate_out $strips $w $y0 $xg 2]
            to_track $chu $gate $xg $gy
        } else {
            set gy [gate_out $strips $w $y0 $xg 2 bottom]
            to_track $chd $gate $xg $gy
        }
        set x [expr {[lindex $strips end] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Small switch of OTA1's CMFB: nmos 1u/0.45u and pmos 2u/0.45u, pins as tgate's
set swpin {en -1.6 enb -0.8 a 0.0 b 0.83}
set swbox {-2.1 -2.5 1.7 6.6}
proc switch_cell {} {
    global swpin swbox
    cellname create cmsw
    load cmsw
    lassign $swbox left bottom right top
    set n [mos hv_nmos n 1 0.45 1 0.415 0]
    set p [mos hv_pmos p 2 0.45 1 0.415 3.4]
    vwire m2 0 0 3.4 0.2
    vwire m2 0.83 0 3.4 0.2
    set gy [gate_out $n 1 0 [dict get $swpin en] 4]
    vwire m4 [dict get $swpin en] $gy $top 0.3
    set gy [gate_out $p 2 3.4 [dict get $swpin enb] 4]
    vwire m4 [dict get $swpin enb] $gy $top 0.3
    via 2 4 0 1.9
    vwire m4 0 1.9 $top 0.3
    via 2 4 0.83 1.2
    vwire m4 0.83 1.2 $top 0.3
    rect nwell $left 1.6 $right $top
    tap p [expr {$left + 0.3}] [expr {$right - 0.3}] -1.9
    tap n [expr {$left + 0.8}] [expr {$right - 0.8}] 5.6
    foreach y {-1.9 5.6} {
        hwire m1 $y $left $right 0.6
        hwire m3 $y $left $right 0.8
        foreach x {-1.2 1.0} { via 1 3 $x $y }
    }
    box values $left $bottom $right $top
    property FIXED_BBOX [box values]
}

# Row bounds: a row's device centre from the bottom of its lower channel, and its top
proc row_y0 {bottom w nd} { return [expr {$bottom + 0.45 + ($nd - 1) * 0.9 + 1.0 + $w / 2.0}] }
proc row_top {y0 w nu} { return [expr {$y0 + $w / 2.0 + 1.0 + ($nu - 1) * 0.9 + 0.5}] }

# Substrate or well tap under a row's supply track, tied to it at both ends
proc row_tap {kind ch net x1 x2} {
    set y [ty $ch $net]
    tap $kind $x1 $x2 $y
    foreach x [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
        via 1 3 $x $y
        reach $ch $net $x
    }
}

# Metal4 from a pin of a placed cell up or down to its track
proc pin_to_track {ch net x y0} {
    set y [ty $ch $net]
    vwire m4 $x $y0 $y 0.3
    via 3 4 $x $y
    reach $ch $net $x
}

# MIM capacitor centred at x y. Both plates come down to Metal4 below the cap, the bottom
# plate at x - 2 and the top plate at x + 2; returns the y of those Metal4 pads.
proc mim {name side x y} {
    set def [gen cap_cmim [list w $side l $side doports 0]]
    place $def $name $x $y
    set edge [expr {$y - $side / 2.0 - 0.6}]
    set yb [expr {$edge - 1.0}]
    rect m5 [expr {$x - 2.35}] [expr {$yb - 0.35}] [expr {$x - 1.65}] [expr {$edge + 0.5}]
    via 3 5 [expr {$x - 2}] $yb
    set yt [expr {$edge - 2.6}]
    rect m6 [expr {$x + 1.1}] [expr {$yt - 0.85}] [expr {$x + 2.9}] [expr {$y - $side / 2.0 + 1.0}]
    via 3 6 [expr {$x + 2}] $yt
    return [list $yb $yt]
}

# Resistor of n series units of length l (rppd, 1 um wide) from x, bodies centred at y.
# n must be even. Units are joined top to top and bottom to bottom in Metal2; both ends come out at the
# bottom on Metal4. Returns the x of the two ends and the y of their pads.
proc rchain {name n l x y} {
    set def [gen rppd [list w 1 l $l bar 0 guard 0 doports 0]]
    set pad [expr {$l / 2.0 + 0.24}]
    for {set k 0} {$k < $n} {incr k} {
        place $def ${name}_$k [expr {$x + $k * 2.4}] $y
        if {$k > 0} {
            set side [expr {$k % 2 ? 1 : -1}]
            hwire m2 [expr {$y + $side * $pad}] [expr {$x + ($k - 1) * 2.4}] [expr {$x + $k * 2.4}] 0.37
        }
    }
    set yb [expr {$y - $pad}]
    set xe [expr {$x + ($n - 1) * 2.4}]
    via 2 4 $x $yb
    via 2 4 $xe $yb
    return [list $x $xe $yb]
}

# OTA1 (cells/ota1.sch). NMOS rows at the bottom, the input pair in its own well above them,
# PMOS rows above that, and the CMFB switches, capacitors and bias resistors on top.
proc ota_cell {} {
    cellname create ota1
    load ota1

    # trunks: bias and supplies to the left, the pair's gates and the outputs to the right.
    # Each output trunk is beside the input it feeds back to, so that p and n see alike.
    set k 0
    foreach net {avss fn vbn fp avdd an vbp ap tail ibias vcn vcp vbc cmg cmfb vcm ph1 ph1b ph2 ph2b rst rstb dm da at} {
        trunk $net [expr {-2.0 - $k}]
        incr k
    }
    set k 0
    foreach net {outn inp inn outp} {
        trunk $net [expr {308.0 + $k}]
        incr k
    }

    # MN1 and MN2, interdigitated in 12 rows of 4-finger segments; row 6 holds MND, MNB3, MNB4,
    # the reset amplifier's mirror MNA and MNB, and its keepers MAK and MDK
    set a {hv_nmos 2 24 4 fn avss vbn top}
    set b {hv_nmos 2 24 4 fp avss vbn top}
    set na 0
    set nb 0
    set y 0
    for {set r 0} {$r < 13} {incr r} {
        set up [expr {$r == 6 ? {vcp avss fn vbn fp avss2 vbc dm da at rstb} : ($r % 2 ? {fp vbn fn} : {fn vbn fp})}]
        set y0 [row_y0 $y 2 1]
        chan mnu$r [expr {$y0 + 2.0}] 1 $up
        chan mnd$r [expr {$y0 - 2.0}] -1 avss
        if {$r == 6} {
            set segs [list {mnd hv_nmos 2 24 1 vbn avss vbn top} \
                {mnb3 hv_nmos 2 24 1 vcp avss vbn top} \
                {mnb4 hv_nmos 2 24 1 vbc avss vbn top} \
                {mna hv_nmos 2 4 1 dm avss dm top} \
                {mnb hv_nmos 2 4 1 da avss dm top} \
                {mak hv_nmos 1 0.45 1 at avss rstb top} \
                {mdk hv_nmos 1 0.45 1 dm avss rstb top} \
                {dmn hv_nmos 2 24 1 {} avss avss bottom}]
        } elseif {$r % 2} {
            set segs [list [list mn2_[incr nb] {*}$b] [list mn1_[incr na] {*}$a] [list mn2_[incr nb] {*}$b]]
        } else {
            set segs [list [list mn1_[incr na] {*}$a] [list mn2_[incr nb] {*}$b] [list mn1_[incr na] {*}$a]]
        }
        set xe [segrow mnu$r mnd$r $y0 1.0 2.0 $segs]
        row_tap p mnd$r avss -1.5 [expr {$xe + 2.0}]
        if {$r == 6} {
            # AVSS tracks keep vcp and vbc off the folding nodes
            reach mnu$r avss $xe
            reach mnu$r avss2 -1.0
            set y2 [ty mnu$r avss2]
            via 3 4 [expr {$xe + 1.5}] $y2
            via 3 4 [expr {$xe + 1.5}] [ty mnd$r avss]
            vwire m4 [expr {$xe + 1.5}] [ty mnd$r avss] $y2 0.5
            reach mnu$r avss2 [expr {$xe + 1.5}]
        }
        close_chan mnu$r
        close_chan mnd$r
        set y [expr {[row_top $y0 2 [llength $up]] + 0.3}]
    }

    # cascodes MC1 and MC2, common centroid
    set y0 [row_y0 $y 10 3]
    chan mcu [expr {$y0 + 6.0}] 1 {outn vcn outp}
    chan mcd [expr {$y0 - 6.0}] -1 {fn avss fp}
    set xe [segrow mcu mcd $y0 130 2.0 {
        {mc1_1 hv_nmos 10 0.45 10 outn fn vcn top}
        {mc2_1 hv_nmos 10 0.45 10 outp fp vcn top}
        {mc2_2 hv_nmos 10 0.45 10 outp fp vcn top}
        {mc1_2 hv_nmos 10 0.45 10 outn fn vcn top}}]
    row_tap p mcd avss 127.5 [expr {$xe + 2.0}]
    close_chan mcu
    close_chan mcd
    set y [expr {[row_top $y0 10 3] + 2.5}]

    # input pair: 26 segments each, rows ABA.. and BAB.., a dummy at each end, well on the tail
    set well $y
    set a {hv_pmos 10 1 10 fn tail inp top}
    set b {hv_pmos 10 1 10 fp tail inn top}
    set dummy {hv_pmos 10 1 2 {} tail tail bottom}
    set na 0
    set nb 0
    for {set r 0} {$r < 4} {incr r} {
        set y0 [row_y0 [expr {$y + 0.6}] 10 1]
        chan miu$r [expr {$y0 + 6.0}] 1 [expr {$r % 2 ? {fp inn inp fn} : {fn inp inn fp}}]
        chan mid$r [expr {$y0 - 6.0}] -1 tail
        set segs [list [list dmi${r}_l {*}$dummy]]
        for {set k 0} {$k < 13} {incr k} {
            if {($k + ($r == 1 || $r == 2)) % 2} {
                lappend segs [list mi2_[incr nb] {*}$b]
            } else {
                lappend segs [list mi1_[incr na] {*}$a]
            }
        }
        lappend segs [list dmi${r}_r {*}$dummy]
        set xe [segrow miu$r mid$r $y0 40 2.0 $segs]
        row_tap n mid$r tail 37.5 [expr {$xe + 2.0}]
        close_chan miu$r
        close_chan mid$r
        set y [row_top $y0 10 4]
    }
    rect nwell 36.5 $well [expr {$xe + 3.0}] [expr {$y + 0.8}]
    set y [expr {$y + 3.0}]

    # tail sources, bias mirror and CMFB device
    set well $y
    set y0 [row_y0 [expr {$y + 0.6}] 8 1]
    set up {tail ibias vcn cmg vbc te dm avss da rstb outp outn vcm}
    chan ptu [expr {$y0 + 5.0}] 1 $up
    chan ptd [expr {$y0 - 5.0}] -1 {avdd at}
    set xe [segrow ptu ptd $y0 1.0 2.0 {
        {mpt0 hv_pmos 8 4 15 tail avdd ibias top}
        {mpd hv_pmos 8 4 1 ibias avdd ibias top}
        {mpb2 hv_pmos 2 4 1 vcn avdd ibias top}
        {mpt1 hv_pmos 5 1 3 tail avdd cmg top}
        {mpv hv_pmos 1.25 1 1 vbc avdd vbc top}
        {mat hv_pmos 4 4 1 te avdd ibias top}
        {mae hv_pmos 2 0.45 1 te at rstb top}
        {map hv_pmos 8 1 1 dm at outp top}
        {man hv_pmos 8 1 1 dm at outn top}
        {mav hv_pmos 8 1 2 avss at vcm top}
        {mpa hv_pmos 1 1 1 da avdd da top}}]
    row_tap n ptd avdd -1.5 [expr {$xe + 2.0}]
    close_chan ptu
    close_chan ptd
    set y [row_top $y0 8 [llength $up]]

    # PMOS cascodes
    set y0 [row_y0 $y 10 3]
    chan pcu [expr {$y0 + 6.0}] 1 {outn vcp outp}
    chan pcd [expr {$y0 - 6.0}] -1 {an avdd ap}
    set xe [segrow pcu pcd $y0 140 2.0 {
        {mc3 hv_pmos 10 0.45 5 outn an vcp top}
        {mc4 hv_pmos 10 0.45 5 outp ap vcp top}}]
    row_tap n pcd avdd 137.5 [expr {$xe + 2.0}]
    close_chan pcu
    close_chan pcd
    set y [row_top $y0 10 3]

    # MP1 and MP2 in four rows ABBA and BAAB, 36 fingers each; MPR at the end of the first
    set a {hv_pmos 4 12 5 an avdd vbp top}
    set b {hv_pmos 4 12 5 ap avdd vbp top}
    set inner_a [lreplace $a 3 3 4]
    set inner_b [lreplace $b 3 3 4]
    set na 0
    set nb 0
    set xmax 0
    for {set r 0} {$r < 4} {incr r} {
        set y0 [row_y0 $y 4 1]
        chan mpu$r [expr {$y0 + 3.0}] 1 [expr {$r % 2 ? {ap vbp an} : {an vbp ap}}]
        chan mpd$r [expr {$y0 - 3.0}] -1 avdd
        if {$r % 2} {
            set segs [list [list mp2_[incr nb] {*}$b] [list mp1_[incr na] {*}$inner_a] [list mp1_[incr na] {*}$inner_a] [list mp2_[incr nb] {*}$b]]
        } else {
            set segs [list [list mp1_[incr na] {*}$a] [list mp2_[incr nb] {*}$inner_b] [list mp2_[incr nb] {*}$inner_b] [list mp1_[incr na] {*}$a]]
        }
        if {$r == 0} { lappend segs {mpr hv_pmos 4 12 1 vbp avdd vbp top} }
        set xe [segrow mpu$r mpd$r $y0 1.0 2.0 $segs]
        set xmax [expr {max($xmax, $xe)}]
        row_tap n mpd$r avdd -1.5 [expr {$xe + 2.0}]
        close_chan mpu$r
        close_chan mpd$r
        set y [row_top $y0 4 3]
    }
    rect nwell -2.5 $well [expr {$xmax + 3.0}] [expr {$y + 0.8}]
    set y [expr {$y + 3.5}]

    # CMFB switches, then their channel
    global swbox swpin
    set cy [expr {$y - [lindex $swbox 1]}]
    set ctop [expr {$cy + [lindex $swbox 3]}]
    chan sw [expr {$ctop + 1.2}] 1 {ph1 ph1b ph2 ph2b rst rstb vbn rpt rpb vcm rnb rnt vcn outp cmfb outn vbc da cmg vbp vcp}
    set k 0
    foreach {a b en enb} {rpt vcm ph2 ph2b  rpb vbc ph2 ph2b  rnt vcm ph2 ph2b  rnb vbc ph2 ph2b
                          rpt outp ph1 ph1b  rpb cmfb ph1 ph1b  rnt outn ph1 ph1b  rnb cmfb ph1 ph1b
                          outp outn rst rstb  cmfb da rst rstb} {
        set cx [expr {2.1 + $k * 3.8}]
        place cmsw ms[incr k] $cx $cy
        foreach pin {a b en enb} {
            pin_to_track sw [set $pin] [expr {$cx + [dict get $swpin $pin]}] $ctop
        }
    }
    set xe [expr {2.1 + $k * 3.8 - 2.1}]
    foreach {net dy} {avss -1.9 avdd 5.6} {
        set ry [expr {$cy + $dy}]
        hwire m3 $ry [lindex [dict get $::trunks $net] 0] 0 0.8
        on_trunk $net $ry
    }

    # CMFB capacitors and bias resistors above the channel
    set base [expr {[ty sw vcp] + 1.0}]
    foreach {name side top bottom x} {cc1 11.5 outp cmfb 60  cc2 11.5 outn cmfb 76  cr1 8.2 rpt rpb 91  cr2 8.2 rnt rnb 104} {
        set cyc [expr {$base + 3.6 + $side / 2.0 + 0.6}]
        lassign [mim $name $side $x $cyc] yb yt
        pin_to_track sw $bottom [expr {$x - 2}] $yb
        pin_to_track sw $top [expr {$x + 2}] $yt
    }
    foreach {name n l from to x} {xr1 14 22 vcn vbn 125  xr2 20 23.2 vbp vcp 162  xr3 2 1.8 cmfb cmg 215} {
        set ry [expr {$base + 1.0 + $l / 2.0 + 0.5}]
        lassign [rchain $name $n $l $x $ry] x1 x2 yb
        pin_to_track sw $from $x1 $yb
        pin_to_track sw $to $x2 $yb
    }
    close_chan sw
    draw_trunks

    # pins at the top of their trunks
    foreach net {inp inn outp outn vcm ibias ph1 ph1b ph2 ph2b rst rstb avdd avss} {
        lassign [dict get $::trunks $net] x lo hi
        box values [expr {$x - 0.2}] [expr {$hi - 0.4}] [expr {$x + 0.2}] $hi
        label $net c m4
    }
}

# Capacitor array: 48 units of 1 pF in six rows of eight, in a ring of dummy units.
# Each half row of four units is one group, and a group and its mirror about the centre are
# alike, so every group has its centroid in the middle of the array.
#   row 5: Cu n (dn1-4) | Cs p
#   row 4: Cs n         | Cu p (dp5-8)
#   row 3: Ci1 n        | Ci1 p
#   row 2: Ci1 p        | Ci1 n
#   row 1: Cu p (dp1-4) | Cs n
#   row 0: Cs p         | Cu n (dn5-8)
# Top plates leave on TopMetal1 in the gaps between rows, bottom plates on Metal3 there,
# and the DAC units' bottom plates on Metal4 in the gaps between columns.
set unit 25.77
set pitch 32.0
set ax 0.0
set ay 0.0
set tm [expr {$unit / 2.0 - 0.2}]
set m5 [expr {$unit / 2.0 + 0.6}]
set halfrows {
    0 L tp bsp  0 R tn dn  1 L tp dp  1 R tn bsn  2 L vgp y1p  2 R vgn y1n
    3 L vgn y1n  3 R vgp y1p  4 L tn bsn  4 R tp dp  5 L tn dn  5 R tp bsp
}
proc cx {c} { expr {$::ax + $::pitch * $c} }
proc cy {r} { expr {$::ay + $::pitch * $r} }
proc xgap {c} { expr {[cx $c] - $::pitch / 2.0} }
proc ygap {g} { expr {[cy $g] - $::pitch / 2.0} }

# TopMetal1 from the top plate of unit c r to the line in gap g (g = r below it, r + 1 above)
proc top_stub {c r g} {
    set edge [expr {[cy $r] + ($g > $r ? 1 : -1) * ($::tm - 0.5)}]
    rect m6 [expr {[cx $c] - 1.5}] $edge [expr {[cx $c] + 1.5}] [ygap $g]
}

# Metal5 from the bottom plate of unit c r into gap g, down to Metal3 there
proc bottom_stub {c r g} {
    set x [expr {[cx $c] + 6.0}]
    set edge [expr {[cy $r] + ($g > $r ? 1 : -1) * ($::m5 - 0.5)}]
    rect m5 [expr {$x - 0.5}] $edge [expr {$x + 0.5}] [ygap $g]
    via 3 5 $x [ygap $g]
}

# Metal5 from the bottom plate of unit c r sideways to x, down to Metal4 there
proc side_stub {c r x} {
    set edge [expr {[cx $c] + ($x > [cx $c] ? 1 : -1) * ($::m5 - 0.5)}]
    rect m5 $edge [expr {[cy $r] - 0.5}] $x [expr {[cy $r] + 0.5}]
    via 4 5 $x [cy $r]
}

proc int1_cell {} {
    global unit pitch halfrows tgpin tgbox ax ay tm m5
    cellname create int1
    load int1
    set ::chans {}
    set ::trunks {}
    set cap [gen cap_cmim [list w $unit l $unit doports 0]]

    # floorplan: the OTA west of the array, both over a row of switches with its channel
    set ota_x [expr {$ax - 390.0}]
    set ota_y [expr {$ay - 40.6}]
    set y_c0 [expr {$ay - 60.0}]
    set yt [expr {$y_c0 - 1.2 - [lindex $tgbox 3]}]
    set x_tp [expr {$ax - 54.9}]
    set x_tn [expr {$ax - 61.3}]
    set x_bsp [expr {$ax - 56.1}]
    set x_bsn [expr {$ax - 62.5}]
    set x_y1p [expr {$ax - 67.7}]
    set x_y1n [expr {$ax - 68.9}]
    set x_vgp [expr {$ax - 74.1}]
    set x_vgn [expr {$ax - 75.3}]
    set x_inp [expr {$ota_x + 309.0}]
    set x_inn [expr {$ota_x + 310.0}]

    # units
    for {set r -1} {$r <= 6} {incr r} {
        for {set c -1} {$c <= 8} {incr c} {
            place $cap c${c}_$r [cx $c] [cy $r]
        }
    }

    # plates joined along each half row: top plates on TopMetal1, bottom plates on Metal5
    # but for the DAC units
    foreach {r side top bottom} $halfrows {
        set c0 [expr {$side eq "L" ? 0 : 4}]
        for {set c $c0} {$c < $c0 + 3} {incr c} {
            set x1 [expr {[cx $c] + $tm - 0.5}]
            set x2 [expr {[cx [expr {$c + 1}]] - $tm + 0.5}]
            rect m6 $x1 [expr {[cy $r] - 1.5}] $x2 [expr {[cy $r] + 1.5}]
            if {$bottom ni {dp dn}} {
                set x1 [expr {[cx $c] + $m5 - 0.5}]
                set x2 [expr {[cx [expr {$c + 1}]] - $m5 + 0.5}]
                rect m5 $x1 [expr {[cy $r] - 1.0}] $x2 [expr {[cy $r] + 1.0}]
            }
        }
    }

    # top plates into the row gaps: {gap net x_from x_to {c r ...}}
    foreach {g net x1 x2 units} [list \
        0 tn $x_tn [cx 7] {4 0 5 0 6 0 7 0} \
        1 tp $x_tp [cx 3] {0 0 1 0 2 0 3 0 0 1 1 1 2 1 3 1} \
        1 tn [cx 4] [cx 7] {4 0 5 0 6 0 7 0 4 1 5 1 6 1 7 1} \
        2 vgp $x_inp [expr {[xgap 4] - 4.5}] {0 2 1 2 2 2 3 2} \
        2 vgn [xgap 4] [cx 7] {4 2 5 2 6 2 7 2} \
        4 vgn $x_inn [xgap 4] {0 3 1 3 2 3 3 3} \
        4 vgp [expr {[xgap 4] + 4.5}] [cx 7] {4 3 5 3 6 3 7 3} \
        5 tn $x_tn [cx 3] {0 4 1 4 2 4 3 4 0 5 1 5 2 5 3 5} \
        5 tp [cx 4] [cx 7] {4 4 5 4 6 4 7 4 4 5 5 5 6 5 7 5} \
        6 tp $x_tp [cx 7] {4 5 5 5 6 5 7 5}] {
        hwire m6 [ygap $g] $x1 $x2 2.0
        foreach {c r} $units { top_stub $c $r $g }
    }

    # Ci1 crossing in the middle: vgn on TopMetal1, vgp over it on TopMetal2
    vwire m6 [xgap 4] [ygap 2] [ygap 4] 2.0
    set xw [expr {[xgap 4] - 4.5}]
    set xe [expr {[xgap 4] + 4.5}]
    via 6 7 $xw [ygap 2]
    via 6 7 $xe [ygap 4]
    hwire m7 [ygap 2] $xw [xgap 4] 2.0
    vwire m7 [xgap 4] [ygap 2] [ygap 4] 2.0
    hwire m7 [ygap 4] [xgap 4] $xe 2.0

    # bottom plates into the row gaps
    foreach {g net x1 x2 units} [list \
        0 bsp $x_bsp [expr {[cx 3] + 6}] {0 0 1 0 2 0 3 0} \
        1 bsn $x_bsn [expr {[cx 7] + 6}] {4 1 5 1 6 1 7 1} \
        2 y1p $x_y1p [expr {[xgap 4] - 4.5}] {0 2 1 2 2 2 3 2} \
        2 y1n [xgap 4] [expr {[cx 7] + 6}] {4 2 5 2 6 2 7 2} \
        4 y1n $x_y1n [xgap 4] {0 3 1 3 2 3 3 3} \
        4 y1p [expr {[xgap 4] + 4.5}] [expr {[cx 7] + 6}] {4 3 5 3 6 3 7 3} \
        5 bsn $x_bsn [expr {[cx 3] + 6}] {0 4 1 4 2 4 3 4} \
        6 bsp $x_bsp [expr {[cx 7] + 6}] {4 5 5 5 6 5 7 5}] {
        hwire m3 [ygap $g] $x1 $x2 0.6
        foreach {c r} $units { bottom_stub $c $r $g }
    }

    # and under it y1n on Metal3, y1p on Metal4
    vwire m3 [xgap 4] [ygap 2] [ygap 4] 0.6
    via 3 4 $xw [ygap 2]
    via 3 4 $xe [ygap 4]
    hwire m4 [ygap 2] $xw [xgap 4] 0.6
    vwire m4 [xgap 4] [ygap 2] [ygap 4] 0.6
    hwire m4 [ygap 4] [xgap 4] $xe 0.6

    # dummy ring: plates shorted through TopVia1 on a tab outwards, bottom plates joined
    # into one ring of Metal5 that goes to AVSS at the lower left corner
    set ring {}
    for {set c -1} {$c <= 8} {incr c} { lappend ring $c -1 }
    for {set r 0} {$r <= 6} {incr r} { lappend ring 8 $r }
    for {set c 7} {$c >= -1} {incr c -1} { lappend ring $c 6 }
    for {set r 5} {$r >= 0} {incr r -1} { lappend ring -1 $r }
    lappend ring -1 -1
    set last {}
    foreach {c r} $ring {
        set dx [expr {$c == -1 ? -1 : ($c == 8 ? 1 : 0)}]
        set dy [expr {$dx != 0 ? 0 : ($r == -1 ? -1 : 1)}]
        set x [cx $c]
        set y [cy $r]
        rect m5 [expr {$x + $dx * ($m5 - 0.5) - abs($dy)}] [expr {$y + $dy * ($m5 - 0.5) - abs($dx)}] \
            [expr {$x + $dx * 16.5 + abs($dy)}] [expr {$y + $dy * 16.5 + abs($dx)}]
        rect m6 [expr {$x + $dx * ($tm - 0.5) - abs($dy)}] [expr {$y + $dy * ($tm - 0.5) - abs($dx)}] \
            [expr {$x + $dx * 15.85 + abs($dy)}] [expr {$y + $dy * 15.85 + abs($dx)}]
        via 5 6 [expr {$x + $dx * 15.0}] [expr {$y + $dy * 15.0}]
        if {$last ne ""} {
            lassign $last px py
            rect m5 [expr {min($x, $px) - 1.0}] [expr {min($y, $py) - 1.0}] [expr {max($x, $px) + 1.0}] [expr {max($y, $py) + 1.0}]
        }
        set last [list $x $y]
    }
    set x_ring [expr {[cx -1] - 17.7}]
    rect m5 [expr {[cx -1] - 16.0}] [expr {[cy -1] - 0.5}] [expr {$x_ring - 0.3}] [expr {[cy -1] + 0.5}]
    via 4 5 $x_ring [cy -1]
    vwire m4 $x_ring [cy -1] [expr {$yt - 4.4}] 0.6
    via 3 4 $x_ring [expr {$yt - 4.4}]

    # DAC units' bottom plates down the column gaps: units 1-4 on the left of their column,
    # 5-8 on the right, so that the middle gap is left for the Ci1 crossings
    for {set c 0} {$c < 8} {incr c} {
        set k [expr {$c + 1}]
        if {$c < 4} {
            set x_dp [expr {[xgap $c] + 2.0}]
            set x_dn [expr {[xgap $c] + 1.0}]
            set r_dp 1
            set r_dn 5
        } else {
            set x_dp [expr {[xgap [expr {$c + 1}]] - 2.0}]
            set x_dn [expr {[xgap [expr {$c + 1}]] - 1.0}]
            set r_dp 4
            set r_dn 0
        }
        side_stub $c $r_dp $x_dp
        side_stub $c $r_dn $x_dn
        set dac($k) [list $x_dp [cy $r_dp] $x_dn [cy $r_dn]]
    }

    # switch row and its channel
    chan glob $y_c0 1 {ph1d ph1db}
    chan misc [expr {$y_c0 + 1.8}] 1 {vinp vinn ph1 ph1b ph2 ph2b ph2d ph2db rst rstb bsp tp vgp y1p y1n vgn tn bsn vcmi}
    chan dref [expr {$y_c0 + 1.8}] 1 {vrefp vrefn}
    set top [expr {$yt + [lindex $tgbox 3]}]
    set k 0
    foreach {name a b en enb} {
        xsip vinp bsp ph1d ph1db  xsin vinn bsn ph1d ph1db  xsbs1 bsp bsn ph2d ph2db  xsbs2 bsp bsn ph2d ph2db
        xtcp tp vcmi ph1 ph1b  xtcn tn vcmi ph1 ph1b
        xtvp1 tp vgp ph2 ph2b  xtvp2 tp vgp ph2 ph2b  xtvp3 tp vgp ph2 ph2b  xtvp4 tp vgp ph2 ph2b
        xtvn1 tn vgn ph2 ph2b  xtvn2 tn vgn ph2 ph2b  xtvn3 tn vgn ph2 ph2b  xtvn4 tn vgn ph2 ph2b
        xrsp vgp y1p rst rstb  xrsn vgn y1n rst rstb} {
        set x [expr {$ax - 114.6 + 6.4 * $k}]
        place tgate $name $x $yt
        foreach pin {a b en enb} {
            set net [set $pin]
            pin_to_track [expr {$net in {ph1d ph1db} ? "glob" : "misc"}] $net [expr {$x + [dict get $tgpin $pin]}] $top
        }
        incr k
    }
    for {set k 1} {$k <= 8} {incr k} {
        set c [expr {$k - 1}]
        chan dac$k [expr {$y_c0 + 3.6}] 1 [list hi$k hib$k lo$k lob$k dn$k dp$k]
        set j 0
        foreach {name a b en enb} [list \
            xdsh$k dp$k dn$k ph1d ph1db  xdhp$k dp$k vrefp hi$k hib$k  xdlp$k dp$k vrefn lo$k lob$k \
            xdhn$k dn$k vrefn hi$k hib$k  xdln$k dn$k vrefp lo$k lob$k] {
            set x [expr {[xgap $c] + 3.8 + 6.4 * $j}]
            place tgate $name $x $yt
            foreach pin {a b en enb} {
                set net [set $pin]
                set ch [expr {$net in {ph1d ph1db} ? "glob" : ($net in {vrefp vrefn} ? "dref" : "dac$k")}]
                pin_to_track $ch $net [expr {$x + [dict get $tgpin $pin]}] $top
            }
            incr j
        }
        lassign $dac($k) x_dp y_dp x_dn y_dn
        foreach {net x y} [list dp$k $x_dp $y_dp dn$k $x_dn $y_dn] {
            vwire m4 $x $y [ty dac$k $net] 0.6
            via 3 4 $x [ty dac$k $net]
            reach dac$k $net $x
        }
        foreach net [list hi$k hib$k lo$k lob$k] {
            set x [expr {[xgap $c] + 0.6}]
            reach dac$k $net $x
            pin $net m3 $x [ty dac$k $net] 0.4
        }
        close_chan dac$k
    }

    # array nets down the bus to the channel
    foreach {net x layer from} [list tp $x_tp 7 [ygap 1] tn $x_tn 7 [ygap 0] \
        bsp $x_bsp 4 [ygap 0] bsn $x_bsn 4 [ygap 1] y1p $x_y1p 4 [ygap 2] y1n $x_y1n 4 [ygap 4] \
        vgp $x_vgp 4 [ygap 2] vgn $x_vgn 4 [ygap 4]] {
        set y [ty misc $net]
        via 3 $layer $x $y
        reach misc $net $x
    }
    foreach {net x gaps} [list tp $x_tp {1 6} tn $x_tn {0 5}] {
        foreach g $gaps { via 6 7 $x [ygap $g] }
        vwire m7 $x [ty misc $net] [ygap [lindex $gaps 1]] 2.0
    }
    foreach {net x gaps} [list bsp $x_bsp {0 6} bsn $x_bsn {1 5} y1p $x_y1p 2 y1n $x_y1n 4] {
        foreach g $gaps { via 3 4 $x [ygap $g] }
        vwire m4 $x [ty misc $net] [ygap [lindex $gaps end]] 0.6
    }
    foreach {net x g} [list vgp $x_vgp 2 vgn $x_vgn 4] {
        via 4 6 $x [ygap $g]
        vwire m4 $x [ty misc $net] [ygap $g] 0.6
    }

    # OTA1, its inputs on the virtual-ground lines, its control lines down to the channel
    place ota1 xota $ota_x $ota_y
    via 4 6 $x_inp [ygap 2]
    vwire m4 $x_inp [ygap 2] [expr {$ota_y + 132.0}] 0.5
    via 4 6 $x_inn [ygap 4]
    foreach {net track} {vcm vcmi ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b rst rst rstb rstb} {
        lassign [dict get $::ota_trunks $net] x y
        set x [expr {$ota_x + $x}]
        vwire m4 $x [expr {$ota_y + $y}] [ty misc $track] 0.5
        via 3 4 $x [ty misc $track]
        reach misc $track $x
    }
    close_chan glob
    close_chan misc
    close_chan dref

    # supply rails of the switch row, to the OTA's supply trunks
    set x_end [expr {[xgap 8]}]
    foreach {net dy} {avss -4.4 avdd 12.8} {
        set x [expr {$ota_x + [lindex [dict get $::ota_trunks $net] 0]}]
        set y [expr {$yt + $dy}]
        hwire m3 $y $x [expr {$ax - 118.4}] 0.8
        via 3 4 $x $y
        set lo [lindex [dict get $::ota_trunks $net] 1]
        vwire m4 $x $y [expr {$ota_y + $lo}] 0.5
        pin $net m3 [expr {$x - 0.6}] $y 0.6
    }

    # pins
    foreach {net ch} {vinp misc vinn misc vcmi misc ph1 misc ph1b misc ph2 misc ph2b misc ph2d misc ph2db misc
                      rst misc rstb misc ph1d glob ph1db glob vrefp dref vrefn dref} {
        lassign [dict get $::chans $ch $net] y lo hi
        pin $net m3 [expr {$lo + 0.3}] $y 0.4
    }
    pin y1p m4 $x_y1p [expr {[ty misc y1p] + 3.0}] 0.6
    pin y1n m4 $x_y1n [expr {[ty misc y1n] + 3.0}] 0.6
    foreach {net trunk} {o1n outp o1p outn ibias ibias} {
        lassign [dict get $::ota_trunks $trunk] x lo hi
        pin $net m4 [expr {$ota_x + $x}] [expr {$ota_y + $hi}] 0.5
    }
}

# Build
tgate_cell
switch_cell
ota_cell
set ota_trunks $trunks
int1_cell
load int1
select top cell
puts "int1 box [box values]"
gds write $out
quit -noprompt
