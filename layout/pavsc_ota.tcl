# pavsc_ota: the drawn OTA (architecture, "Layout of the core"): the PMOS input pair MP1/MP2
# interdigitated with dummies at both ends, the folding sinks MN3/MN4 and the PMOS mirror MP7/MP8
# interdigitated, the trim DAC units with the calibration cell as one array beside the folding
# nodes. Devices come from the kit's own generators (ihp-sg13g2-fet.tcl); every wire, tap and well
# is painted here with explicit boxes. One proc, draw_pavsc_ota, draws the cell pavsc_ota and leaves
# it loaded; the caller writes the GDS. Its helper procs are named ota_*.
#
# Plan (x to the right, y up): two columns of device rows with a channel of vertical wires between.
#   left column    at the bottom the DAC switches (gates out on Metal2 at the bottom edge), six rows of
#                  DAC units (MD0-MD4, MND, MDC), then in the NWell the pair MP1/MP2 with its dummies
#                  and two rows of the tail MPT
#   channel        Metal3 verticals: the left column's nets on its left half, the right column's on
#                  its right half; FA, FB, VBD, VBP, VSS and VDD have one vertical in each half,
#                  joined on Metal4; the inputs, bias lines and controls leave at the top edge
#   right column   four rows of folding sinks MN3/MN4, the NMOS cascodes MN5|MN6, then in the NWell
#                  the PMOS cascodes MP9|MP10, MOFF3 with the mirror MP7/MP8 and the PMOS bias (MCP,
#                  MOFF5|MOFF2, MPDR|MPB), then the NMOS bias (MCN, MOFF4|MOFF1, MOFF6; MB0|MNF|MB1, MSB)
#   right edge     OUT on a Metal3 vertical
# Every row is built alike: the tap rail (p+ tap on VSS under NMOS, n+ tap on VDD in the NWell)
# at the bottom, above it one Metal2 bus for each of the row's nets, then the devices, gates on top
# (the switch row is mirrored, its gates at the bottom).
# Source/drain strips run down on Metal1 to their bus (a via1) or to the rail; the gates of a group
# of fingers are joined by a Metal1 bar over their contacts. Diode-connected strips reach up to that
# bar. Buses and gate lines leave the row sideways on Metal2 to the channel's Metal3 verticals;
# Metal4 joins the two halves. Coordinates are in um, on the 5 nm grid.

# ---- primitives -----------------------------------------------------------------------------------
proc ota_g {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc ota_box {layer x1 y1 x2 y2} {
    box values [ota_g [expr {min($x1,$x2)}]]um [ota_g [expr {min($y1,$y2)}]]um \
               [ota_g [expr {max($x1,$x2)}]]um [ota_g [expr {max($y1,$y2)}]]um
    paint $layer
}
# vias are collected and painted last, over the wires they join: cut 0.2 drawn (one 0.19 cut),
# pads 0.3 x 0.3 on both metals; a via1 on a 0.26 um Metal1 strip keeps the strip's width there
proc ota_via {k x y {narrow 0}} { lappend ::ota_vias [list $k $x $y $narrow] }
proc ota_paint_vias {} {
    foreach v $::ota_vias {
        lassign $v k x y narrow
        set lo [dict get {1 m1 2 m2 3 m3} $k]
        set hi [dict get {1 m2 2 m3 3 m4} $k]
        set hx [expr {$narrow ? 0.13 : 0.15}]
        ota_box $lo [expr {$x-$hx}] [expr {$y-0.16}] [expr {$x+$hx}] [expr {$y+0.16}]
        ota_box $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
        ota_box via$k [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
    set ::ota_vias {}
}
proc ota_port {name layer x y} {
    box values [ota_g $x]um [ota_g $y]um [ota_g $x]um [ota_g $y]um
    label $name c $layer
    port make
}
# one device from the kit's generator, no guard ring, no vias, gate contacts on the top (t) or the
# bottom (b) only; its S/D strips are centred on xc and its channel on yc. With one gate contact the
# generator centres the cell on its bounding box, 0.095 um off the channel, away from the contact.
# Returns the strips' x (nf + 1 of them, pitch l + 0.38).
proc ota_fet {name kind w l nf xc yc g} {
    set key "$kind $w $l $nf $g"
    if {![info exists ::ota_gen($key)]} {
        set ::ota_gen($key) [magic::gencell_makecell sg13g2::sg13_hv_$kind w $w l $l nf $nf \
            guard 0 topc [expr {$g eq "t"}] botc [expr {$g eq "b"}] viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    set oy [expr {$g eq "t" ? $yc + 0.095 : $yc - 0.095}]
    box values [ota_g $xc]um [ota_g $oy]um [ota_g $xc]um [ota_g $oy]um
    getcell $::ota_gen($key) child 0 0
    identify $name
    set p [expr {$l + 0.38}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$xc + ($i - $nf/2.0)*$p}] }
    return $xs
}
proc ota_width {nf l} { expr {$nf*($l + 0.38) + 0.3} }

# ---- one row ----------------------------------------------------------------------------------------
# kind n (p+ tap rail on VSS) or p (n+ tap rail on VDD, 1 um wide); y0: the rail's centre; s = 1:
# buses and devices above the rail, gates on top; s = -1: mirrored (gates at the bottom).
# buses: list, nearest the devices first, of lists of nets that share a bus height (in pieces).
# devs: list of {name w l nf x0 strips gates ties}: x0 the left end of the device's diffusion,
#   strips nf+1 nets (the rail's net runs to the rail), gates nf nets, ties the strip indices tied
#   up to their gate bar (diodes, dummies).
# xa xb: the rail's extent. Records ::ota_row(NAME) with the strips, bus heights and gate bars.
proc ota_row {rname kind y0 s xa xb buses devs} {
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set hr [expr {$kind eq "n" ? 0.2 : 0.45}]
    set nb [expr {max(1, [llength $buses])}]
    set d0 [expr {$hr + 0.45 + 0.8*($nb - 1)}]
    set busy {}
    set j 0
    foreach group $buses {
        foreach net $group { dict set busy $net [expr {$y0 + $s*($d0 - 0.8*$j)}] }
        incr j
    }
    set yb [expr {$y0 + $s*($d0 + 1.05)}]
    # tap rail
    if {$kind eq "n"} {
        ota_box hvpsd $xa [expr {$y0-0.22}] $xb [expr {$y0+0.22}]
        ota_box hvpsc [expr {$xa+0.07}] [expr {$y0-0.15}] [expr {$xb-0.07}] [expr {$y0+0.15}]
        ota_box m1 $xa [expr {$y0-0.2}] $xb [expr {$y0+0.2}]
    } else {
        ota_box hvnsd $xa [expr {$y0-0.5}] $xb [expr {$y0+0.5}]
        ota_box hvnsc [expr {$xa+0.14}] [expr {$y0-0.36}] [expr {$xb-0.14}] [expr {$y0+0.36}]
        ota_box m1 $xa [expr {$y0-0.45}] $xb [expr {$y0+0.45}]
    }
    set ext {}
    set gates {}
    set ytmax $yb
    set strips {}
    foreach d $devs {
        lassign $d name w l nf x0 snets gnets ties
        set p [expr {$l + 0.38}]
        set xc [expr {$x0 + 0.15 + $nf*$p/2.0}]
        set yc [expr {$yb + $s*$w/2.0}]
        set yt [expr {$yb + $s*$w}]
        if {$s*($yt - $ytmax) > 0} { set ytmax $yt }
        set xs [ota_fet $name [expr {$kind eq "n" ? "nmos" : "pmos"}] $w $l $nf $xc $yc [expr {$s > 0 ? "t" : "b"}]]
        dict set strips $name $xs
        # strips
        foreach x $xs net $snets {
            set ye [expr {$yb + $s*0.07}]
            if {$net eq $rail} {
                ota_box m1 [expr {$x-0.13}] $ye [expr {$x+0.13}] $y0
            } elseif {$net ne "-" && [dict exists $busy $net]} {
                set yy [dict get $busy $net]
                ota_box m1 [expr {$x-0.13}] $ye [expr {$x+0.13}] [expr {$yy - $s*0.16}]
                ota_via 1 $x $yy 1
                dict lappend ext $net $x
            }
        }
        # gate bars over groups of fingers on one net
        set g1 [expr {$yt + $s*0.14}]
        set g2 [expr {$yt + $s*0.54}]
        set i 0
        while {$i < $nf} {
            set j $i
            while {$j + 1 < $nf && [lindex $gnets [expr {$j+1}]] eq [lindex $gnets $i]} { incr j }
            set bx1 [expr {[lindex $xs $i] + 0.21}]
            set bx2 [expr {[lindex $xs [expr {$j+1}]] - 0.21}]
            foreach t $ties {
                set xt [lindex $xs $t]
                if {$t >= $i && $t <= $j+1} {
                    set bx1 [expr {min($bx1, $xt-0.13)}]
                    set bx2 [expr {max($bx2, $xt+0.13)}]
                    ota_box m1 [expr {$xt-0.13}] [expr {$yt - $s*0.07}] [expr {$xt+0.13}] $g1
                }
            }
            ota_box m1 $bx1 $g1 $bx2 $g2
            lappend gates [list [lindex $gnets $i] $bx1 $bx2 $yt]
            set i [expr {$j + 1}]
        }
    }
    # buses: Metal2, 0.4 um, over the strips of their net
    dict for {net xl} $ext {
        set yy [dict get $busy $net]
        ota_box m2 [expr {[tcl::mathfunc::min {*}$xl]-0.25}] [expr {$yy-0.2}] \
                   [expr {[tcl::mathfunc::max {*}$xl]+0.25}] [expr {$yy+0.2}]
    }
    set ::ota_row($rname) [dict create kind $kind y0 $y0 s $s yb $yb yt $ytmax busy $busy \
        strips $strips gates $gates xa $xa xb $xb ext $ext]
    return $::ota_row($rname)
}
# the next row's rail centre beyond a row's gate side: 1.45 um of diffusion gap (THKOX spacing)
# and 0.35 um of Metal1 gap beyond its bars and its gate lines (lines: levels above level 0)
proc ota_next {rname kind2 {lines 0}} {
    set r $::ota_row($rname)
    set s [dict get $r s]
    set yt [dict get $r yt]
    set half [expr {$kind2 eq "n" ? 0.22 : 0.5}]
    set mh [expr {$kind2 eq "n" ? 0.2 : 0.45}]
    set d [expr {max(1.45 + $half, 0.54 + 0.8*$lines + 0.35 + $mh)}]
    expr {$yt + $s*$d}
}
# gate line: from the bar of gate group k of a row, a Metal2 line at level lv (0: on the bar) to
# x = xv, where a via2 lands on a Metal3 vertical. Level > 0 climbs on Metal1 first.
proc ota_gate {rname k lv xv {via2 1}} {
    set r $::ota_row($rname)
    set s [dict get $r s]
    lassign [lindex [dict get $r gates] $k] net bx1 bx2 yt
    set ytm [dict get $r yt]
    set yl [expr {$ytm + $s*(0.34 + 0.8*$lv)}]
    set xg [expr {($bx1 + $bx2)/2.0}]
    if {$xv < $bx1} { set xg [expr {$bx1 + 0.15}] } elseif {$xv > $bx2} { set xg [expr {$bx2 - 0.15}] }
    if {abs($yl - ($yt + $s*0.34)) > 0.01} {
        ota_box m1 [expr {$xg-0.15}] [expr {$yt + $s*0.34}] [expr {$xg+0.15}] $yl
    }
    ota_via 1 $xg $yl
    ota_box m2 $xg [expr {$yl-0.2}] $xv [expr {$yl+0.2}]
    if {$via2} { ota_via 2 $xv $yl }
    ota_vpt $net $xv $yl
    return $yl
}
# bus of net in a row, extended on Metal2 to x = xv, with a via2 there
proc ota_bus {rname net xv} {
    set r $::ota_row($rname)
    set yy [dict get [dict get $r busy] $net]
    set xl [dict get [dict get $r ext] $net]
    set x1 [tcl::mathfunc::min {*}$xl] ; set x2 [tcl::mathfunc::max {*}$xl]
    if {$xv < $x1} { ota_box m2 [expr {$xv-0.15}] [expr {$yy-0.2}] $x1 [expr {$yy+0.2}] }
    if {$xv > $x2} { ota_box m2 $x2 [expr {$yy-0.2}] [expr {$xv+0.15}] [expr {$yy+0.2}] }
    ota_via 2 $xv $yy
    ota_vpt $net $xv $yy
    return $yy
}
# the rail of a row, joined to the Metal3 strap at x = xv (Metal1 extended, via1 + via2)
proc ota_rail {rname xv} {
    set r $::ota_row($rname)
    set y0 [dict get $r y0]
    set h [expr {[dict get $r kind] eq "n" ? 0.2 : 0.45}]
    ota_box m1 [expr {min($xv-0.2, [dict get $r xa])}] [expr {$y0-$h}] [expr {max($xv+0.2, [dict get $r xb])}] [expr {$y0+$h}]
    ota_box m2 [expr {$xv-0.2}] [expr {$y0-0.2}] [expr {$xv+0.2}] [expr {$y0+0.2}]
    ota_via 1 $xv $y0
    ota_via 2 $xv $y0
    ota_vpt [expr {[dict get $r kind] eq "n" ? "VSS" : "VDD"}] $xv $y0
}
# Metal3 verticals: every point that lands on one is recorded; ota_verticals draws each from its
# lowest to its highest point (0.4 um wide)
proc ota_vpt {net x y} { lappend ::ota_vert([list $net [ota_g $x]]) $y }
proc ota_verticals {} {
    foreach key [array names ::ota_vert] {
        lassign $key net x
        set ys $::ota_vert($key)
        ota_box m3 [expr {$x-0.2}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] [expr {$x+0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
    }
}
# Metal4 trunk at height y between verticals at xs (via3 on each)
proc ota_trunk {net y xs} {
    ota_box m4 [expr {[tcl::mathfunc::min {*}$xs]-0.2}] [expr {$y-0.25}] [expr {[tcl::mathfunc::max {*}$xs]+0.2}] [expr {$y+0.25}]
    foreach x $xs { ota_via 3 $x $y ; ota_vpt $net $x $y }
}

# ---- the cell ---------------------------------------------------------------------------------------
proc ota_rep {n args} { set l {} ; for {set i 0} {$i < $n} {incr i} { lappend l {*}$args } ; return $l }

proc draw_pavsc_ota {} {
    set ::ota_vias {}
    array unset ::ota_vert
    array unset ::ota_row
    cellname create pavsc_ota
    load pavsc_ota
    drc off
    box values 0 0 0 0
    set xm0 1.5

    # ---- left column ---------------------------------------------------------------------------------
    # DAC switches, mirrored (gates at the bottom edge): bit k = MSAk|MSCk as one 2-finger device
    # FA|DKk|FB with gates TkB, Tk; then MSCAL (FA|DKC, gate CAL)
    set devs {}
    set x $xm0
    for {set b 0} {$b < 5} {incr b} {
        lappend devs [list XSW$b 0.5 0.5 2 $x [list FA DK$b FB] [list T${b}B T$b] {}]
        set x [expr {$x + [ota_width 2 0.5] + 1.5}]
    }
    lappend devs [list XSCAL 0.5 0.5 1 $x {FA DKC} {CAL} {}]
    set xdac_end [expr {$xm0 + [ota_width 8 8]}]
    set ysw 8.0
    ota_row MS n $ysw -1 $xm0 $xdac_end {{DK0 DK1 DK2 DK3 DK4 DKC} {FA} {FB}} $devs
    # DAC units, 1u/8u, gate VBD, source VSS; drains by strip (two units a strip, one at a row's end):
    # MD4 16, MND 12 (diode: strips tied to the bar), MD3 8, MD2 4, MD1 2, MD0 1; MDC (0.8u/8u) apart
    set rows {
        D1 {VSS DK4 VSS DK3 VSS DK3 VSS DK4 VSS} {} {{DK4} {DK3}}
        D2 {VSS DK4 VSS VBD VSS VBD VSS DK4 VSS} {3 5} {{DK4}}
        D3 {VSS VBD VSS DK4 VSS DK4 VSS VBD VSS} {1 7} {{DK4}}
        D4 {VSS DK4 VSS VBD VSS VBD VSS DK4 VSS} {3 5} {{DK4}}
        D5 {VSS DK2 VSS DK3 VSS DK3 VSS DK2 VSS} {} {{DK2} {DK3}}
    }
    set y $ysw
    set prev ""
    foreach {r st ties buses} $rows {
        if {$prev ne ""} { set y [ota_next $prev n] }
        ota_row $r n $y 1 $xm0 $xdac_end $buses [list [list X$r 1 8 8 $xm0 $st [ota_rep 8 VBD] $ties]]
        set prev $r
    }
    set xdc [expr {$xm0 + [ota_width 3 8] + 1.5}]
    ota_row D6 n [ota_next D5 n] 1 $xm0 $xdac_end {{DK1} {DK0 DKC}} [list \
        [list XD6 1 8 3 $xm0 {DK0 VSS DK1 VSS} [ota_rep 3 VBD] {}] \
        [list XDC 0.8 8 1 $xdc {DKC VSS} {VBD} {}]]
    # the pair: 16 fingers A B B A A B B A ... (A = MP1 on INP into FA, B = MP2 on INN into FB), common
    # source TS; a dummy at each end on its own diffusion 0.4 um away, gate, source and drain on VDD
    set st {} ; set gt {}
    for {set i 0} {$i <= 16} {incr i} {
        if {$i % 2} { lappend st TS } elseif {($i/2) % 2} { lappend st FB } else { lappend st FA }
    }
    for {set i 0} {$i < 16} {incr i} {
        set dr [expr {$i % 2 ? [lindex $st [expr {$i+1}]] : [lindex $st $i]}]
        lappend gt [expr {$dr eq "FA" ? "INP" : "INN"}]
    }
    set xp [expr {$xm0 + [ota_width 1 2] + 0.4}]
    set xd2 [expr {$xp + [ota_width 16 2] + 0.4}]
    ota_row PR p [expr {[ota_next D6 p] + 3.0}] 1 $xm0 $xdac_end {{FA} {FB} {TS}} [list \
        [list XDUML 6 2 1 $xm0 {VDD VDD} {VDD} {0 1}] \
        [list XP12 6 2 16 $xp $st $gt {}] \
        [list XDUMR 6 2 1 $xd2 {VDD VDD} {VDD} {0 1}]]
    # the tail: 30 units of 1u/4u in two rows of 15, S|TS|S|TS ...
    set st {}
    for {set i 0} {$i <= 15} {incr i} { lappend st [expr {$i % 2 ? "TS" : "VDD"}] }
    ota_row T1 p [ota_next PR p 2] 1 $xm0 $xdac_end {{TS}} [list [list XT1 1 4 15 $xm0 $st [ota_rep 15 VBP] {}]]
    ota_row T2 p [ota_next T1 p] 1 $xm0 $xdac_end {{TS}} [list [list XT2 1 4 15 $xm0 $st [ota_rep 15 VBP] {}]]

    # ---- the channel: the left column's verticals on its left half, the right column's on its right
    # half (a bus reaches its vertical without crossing another column's pads); FA, FB, VBP, VBD, VSS
    # and VDD have one vertical in each half, joined on Metal4
    set xc0 [expr {$xdac_end + 2.0}]
    set k 0
    foreach n {INP INN TS VBP VBD FA FB VSS VDD} { set XM($n) [expr {$xc0 + 0.8*$k}] ; incr k }
    foreach n {VDD VSS FB FA VBD VBP OA MA MB IBN IBCN IBCP EN ENB BOOSTB BOOST} { set XR($n) [expr {$xc0 + 0.8*$k}] ; incr k }
    set xr0 [expr {$xc0 + 0.8*($k - 1) + 2.0}]

    # left column to the channel
    foreach n {FA FB} { ota_bus MS $n $XM($n) }
    foreach {r n} {D1 DK4 D1 DK3 D2 DK4 D3 DK4 D4 DK4 D5 DK2 D5 DK3 D6 DK1 D6 DK0 D6 DKC} {
        # each DK net has one vertical, over the DK strip of its switch
        set sw [expr {$n eq "DKC" ? "XSCAL" : "XSW[string index $n 2]"}]
        ota_bus $r $n [lindex [dict get [dict get $::ota_row(MS) strips] $sw] 1]
    }
    foreach n {DK0 DK1 DK2 DK3 DK4 DKC} {
        set sw [expr {$n eq "DKC" ? "XSCAL" : "XSW[string index $n 2]"}]
        ota_bus MS $n [lindex [dict get [dict get $::ota_row(MS) strips] $sw] 1]
    }
    foreach r {D1 D2 D3 D4 D5} { ota_gate $r 0 0 $XM(VBD) }
    ota_gate D6 0 0 $XM(VBD)
    ota_gate D6 1 0 $XM(VBD)
    foreach n {FA FB TS} { ota_bus PR $n $XM($n) }
    # pair gates: level 1 INP, level 2 INN, each group of fingers climbs on Metal1 to its line
    set gi 0
    foreach g [dict get $::ota_row(PR) gates] {
        set net [lindex $g 0]
        if {$net eq "INP"} { ota_gate PR $gi 1 $XM(INP) } elseif {$net eq "INN"} { ota_gate PR $gi 2 $XM(INN) }
        incr gi
    }
    foreach r {T1 T2} { ota_bus $r TS $XM(TS) ; ota_gate $r 0 0 $XM(VBP) }
    foreach r {MS D1 D2 D3 D4 D5 D6} { ota_rail $r $XM(VSS) }
    foreach r {PR T1 T2} { ota_rail $r $XM(VDD) }
    ota_box nwell [expr {$xm0 - 1.0}] [expr {[dict get $::ota_row(PR) y0] - 1.2}] \
                  [expr {$xdac_end + 1.0}] [expr {[dict get $::ota_row(T2) yt] + 1.2}]
    # the switches' gates: Metal1 down from each contact, Metal2 to the bottom edge (the ports)
    set ybot 0.5
    foreach g [dict get $::ota_row(MS) gates] {
        lassign $g net bx1 bx2 yt
        set xg [expr {($bx1 + $bx2)/2.0}]
        set yv [expr {$yt - 0.54 - 0.3}]
        ota_box m1 [expr {$xg-0.15}] [expr {$yt-0.34}] [expr {$xg+0.15}] [expr {$yv-0.16}]
        ota_via 1 $xg $yv
        ota_box m2 [expr {$xg-0.15}] $ybot [expr {$xg+0.15}] $yv
        set PORTXY($net) [list $xg [expr {$ybot + 0.2}]]
    }

    # ---- right column: four rows of folding sinks, the NMOS cascodes, the PMOS cascodes, the mirror, the
    # PMOS bias row, then the NMOS bias rows
    # sinks: 16 fingers a row, drains A B B A A B B A (A = MN3 on FA, B = MN4 on FB), gate IBN
    set st {}
    set pat {FA FB FB FA FA FB FB FA}
    for {set i 0} {$i <= 16} {incr i} { lappend st [expr {$i % 2 ? [lindex $pat [expr {$i/2}]] : "VSS"}] }
    set xr_end [expr {$xr0 + 2*[ota_width 8 4] + 1.5}]
    set y 1.0
    set prev ""
    foreach r {S1 S2 S3 S4} {
        if {$prev ne ""} { set y [ota_next $prev n] }
        ota_row $r n $y 1 $xr0 $xr_end {{FA} {FB}} [list [list X$r 1 4 16 $xr0 $st [ota_rep 16 IBN] {}]]
        set prev $r
    }
    # cascodes: MN5 (FA|OA ..., 8 x 4u/4u) and MN6 (FB|OUT ...), gate IBCN
    set s5 {} ; set s6 {}
    for {set i 0} {$i <= 8} {incr i} { lappend s5 [expr {$i % 2 ? "OA" : "FA"}] ; lappend s6 [expr {$i % 2 ? "OUT" : "FB"}] }
    set xn6 [expr {$xr0 + [ota_width 8 4] + 1.5}]
    ota_row RC n [ota_next S4 n] 1 $xr0 $xr_end {{OA OUT} {FA} {FB}} [list \
        [list XN5 4 4 8 $xr0 $s5 [ota_rep 8 IBCN] {}] \
        [list XN6 4 4 8 $xn6 $s6 [ota_rep 8 IBCN] {}]]
    # PMOS cascodes MP9 (MA|OA ..., 8 x 4u/2u) and MP10 (MB|OUT ...), gate IBCP
    set s9 {} ; set s10 {}
    for {set i 0} {$i <= 8} {incr i} { lappend s9 [expr {$i % 2 ? "OA" : "MA"}] ; lappend s10 [expr {$i % 2 ? "OUT" : "MB"}] }
    set xp10 [expr {$xr0 + [ota_width 8 2] + 1.5}]
    ota_row RP1 p [expr {[ota_next RC p] + 3.0}] 1 $xr0 $xr_end {{OA OUT} {MA} {MB}} [list \
        [list XP9 4 2 8 $xr0 $s9 [ota_rep 8 IBCP] {}] \
        [list XP10 4 2 8 $xp10 $s10 [ota_rep 8 IBCP] {}]]
    # MOFF3, then the mirror MP7/MP8: 8 fingers S|A|S|B|S|B|S|A|S (A = MP7 into MA, B = MP8 into MB), gate OA
    set xp78 [expr {$xr0 + [ota_width 1 0.5] + 1.5}]
    ota_row RP2 p [ota_next RP1 p] 1 $xr0 $xr_end {{OA} {MA} {MB}} [list \
        [list XOF3 0.5 0.5 1 $xr0 {VDD OA} {EN} {}] \
        [list XP78 4 2 8 $xp78 {VDD MA VDD MB VDD MB VDD MA VDD} [ota_rep 8 OA] {}]]
    # PMOS bias: MCP (diode), MOFF5|MOFF2 (one 2-finger device on EN), MPDR|MPB (VBD|S|VBP|S, gate VBP)
    set xp1 [expr {$xr0 + [ota_width 1 10] + 1.5}]
    set xp2 [expr {$xp1 + [ota_width 2 0.5] + 1.5}]
    set xe [expr {$xp2 + [ota_width 3 4] + 1.0}]
    ota_row LP p [ota_next RP2 p 1] 1 $xr0 $xe {{IBCP} {VBP} {VBD}} [list \
        [list XCP 0.5 10 1 $xr0 {IBCP VDD} {IBCP} {0}] \
        [list XOF52 0.5 0.5 2 $xp1 {IBCP VDD VBP} {EN EN} {}] \
        [list XPBDR 1 4 3 $xp2 {VBD VDD VBP VDD} [ota_rep 3 VBP] {2}]]
    # MCN (diode), MOFF4|MOFF1 (one 2-finger device on ENB), MOFF6
    set xm1 [expr {$xr0 + [ota_width 1 20] + 1.5}]
    set xm2 [expr {$xm1 + [ota_width 2 0.5] + 1.5}]
    set xe [expr {$xm2 + [ota_width 1 0.5] + 1.0}]
    ota_row LN2 n [expr {[ota_next LP n] + 3.0}] 1 $xr0 $xe {{IBCN} {IBN} {VBD}} [list \
        [list XCN 0.5 20 1 $xr0 {IBCN VSS} {IBCN} {0}] \
        [list XOF41 0.5 0.5 2 $xm1 {IBCN VSS IBN} {ENB ENB} {}] \
        [list XOF6 0.5 0.5 1 $xm2 {VSS VBD} {ENB} {}]]
    # MB0 (1 unit, diode), MNF (2 units) and MB1 (3 units) share gate IBN and source VSS: one 6-finger
    # device IBN|S|VBP|S|DB1|S|DB1; MSB (BOOST switch) beside it
    set xsb [expr {$xr0 + [ota_width 6 4] + 1.5}]
    set xe [expr {$xsb + [ota_width 1 0.5] + 1.0}]
    ota_row LN1 n [ota_next LN2 n] 1 $xr0 $xe {{IBN} {VBP} {DB1}} [list \
        [list XB0B1NF 1 4 6 $xr0 {IBN VSS VBP VSS DB1 VSS DB1} [ota_rep 6 IBN] {0}] \
        [list XSB 1 0.5 1 $xsb {DB1 IBN} {BOOSTB} {}]]

    set XOUT [expr {$xr_end + 2.0}]
    foreach r {S1 S2 S3 S4} { ota_bus $r FA $XR(FA) ; ota_bus $r FB $XR(FB) ; ota_gate $r 0 0 $XR(IBN) }
    foreach n {FA FB OA} { ota_bus RC $n $XR($n) }
    ota_bus RC OUT $XOUT
    ota_gate RC 0 0 $XR(IBCN)
    ota_gate RC 1 0 $XR(IBCN)
    foreach n {OA MA MB} { ota_bus RP1 $n $XR($n) }
    ota_bus RP1 OUT $XOUT
    ota_gate RP1 0 0 $XR(IBCP)
    ota_gate RP1 1 0 $XR(IBCP)
    foreach n {OA MA MB} { ota_bus RP2 $n $XR($n) }
    ota_gate RP2 0 0 $XR(EN)
    ota_gate RP2 1 1 $XR(OA)
    foreach n {IBCP VBP VBD} { ota_bus LP $n $XR($n) }
    ota_gate LP 1 0 $XR(EN)
    foreach n {IBCN IBN VBD} { ota_bus LN2 $n $XR($n) }
    ota_gate LN2 1 0 $XR(ENB)
    ota_gate LN2 2 0 $XR(ENB)
    foreach n {IBN VBP} { ota_bus LN1 $n $XR($n) }
    ota_gate LN1 1 0 $XR(BOOSTB)
    foreach r {S1 S2 S3 S4 RC LN2 LN1} { ota_rail $r $XR(VSS) }
    foreach r {RP1 RP2 LP} { ota_rail $r $XR(VDD) }
    ota_box nwell [expr {$xr0 - 1.0}] [expr {[dict get $::ota_row(RP1) y0] - 1.2}] \
                  [expr {$xr_end + 1.0}] [expr {[dict get $::ota_row(LP) yt] + 1.2}]

    # ---- Metal4 trunks, the top and bottom edges ---------------------------------------------------------
    set ytop 0.0
    foreach r [array names ::ota_row] { set ytop [expr {max($ytop, [dict get $::ota_row($r) yt])}] }
    set ytop [expr {$ytop + 2.0}]
    ota_trunk VSS -1.0 [list $XM(VSS) $XR(VSS)]
    ota_trunk VDD $ytop [list $XM(VDD) $XR(VDD)]
    set y1 [expr {[dict get $::ota_row(D6) yt] + 1.0}]
    ota_trunk FA $y1 [list $XM(FA) $XR(FA)]
    ota_trunk FB [expr {$y1 + 1.0}] [list $XM(FB) $XR(FB)]
    ota_trunk VBD [expr {$y1 + 2.0}] [list $XM(VBD) $XR(VBD)]
    ota_trunk VBP [expr {$y1 + 3.0}] [list $XM(VBP) $XR(VBP)]
    # the inputs, the bias lines and the controls leave at the top edge, OUT at the right
    set yport [expr {$ytop + 1.0}]
    foreach n {INP INN} { ota_vpt $n $XM($n) $yport }
    foreach n {IBN IBCN IBCP EN ENB BOOSTB} { ota_vpt $n $XR($n) $yport }
    ota_vpt BOOST $XR(BOOST) [expr {$yport - 2.0}]
    ota_vpt BOOST $XR(BOOST) $yport
    ota_vpt OUT $XOUT 0.5

    ota_verticals
    ota_paint_vias

    # ---- ports, in the schematic's order ---------------------------------------------------------------
    ota_port VDD m4 [expr {($XM(VDD) + $XR(VDD))/2.0}] $ytop
    ota_port VSS m4 [expr {($XM(VSS) + $XR(VSS))/2.0}] -1.0
    foreach n {EN ENB BOOST BOOSTB} { ota_port $n m3 $XR($n) $yport }
    ota_port INP m3 $XM(INP) $yport
    ota_port INN m3 $XM(INN) $yport
    ota_port OUT m3 $XOUT 0.5
    for {set b 0} {$b < 5} {incr b} {
        ota_port T$b m2 {*}$PORTXY(T$b)
        ota_port T${b}B m2 {*}$PORTXY(T${b}B)
    }
    ota_port CAL m2 {*}$PORTXY(CAL)
    foreach n {IBN IBCN IBCP} { ota_port $n m3 $XR($n) $yport }
    select top cell
}
