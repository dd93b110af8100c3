# pavsc_core: the drawn leaf cells of the programmable-gain core (architecture, "Layout of the
# core"): pavsc_switches, pavsc_caparray, pavsc_ota, the ramp sink pavsc_rampsink and the bias
# pavsc_ibias. Devices come from the kit's own generators (ihp-sg13g2-fet.tcl, ihp-sg13g2-cap.tcl,
# ihp-sg13g2-res.tcl); every wire, tap and well is painted here with explicit boxes. One proc a
# cell; each writes build/layout/CELL.gds (the OTA's section has its own helper procs, named ota_*,
# which the sections of the ramp sink and the bias, at the end, use too). Run from the project's
# root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/pavsc_core.tcl
# Coordinates are in um. The switches use M1 for device contacts and taps, M2 for vertical
# device wires and gates, M3 for horizontal buses. The array's plates are Metal5 (bottom) and
# TopMetal1 (top); its bottom-plate routes are Metal4 tracks and Metal3 trunks, and TopMetal2
# takes X out and the inner dummies' top plates to VSS.

set OUT build/layout
file mkdir $OUT
drc off

# ---- drawing primitives ---------------------------------------------------------------------
proc R {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a single cut between two metals, with square pads on both (0.3 um: endcap enclosure 0.05;
# 0.4 um where a pad stands alone, for the minimum metal area)
proc V {via x y {h 0.15}} {
    set lo [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $via]
    set hi [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $via]
    R $lo [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    R $hi [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    R $via [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a port label on metal, in the schematic's port order
proc PORT {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
# one device from the kit's generator, its origin (channel centre) at x y; flip h mirrors it so
# that its drain is on the right
array set GEN {}
proc DEV {name kind x y flip args} {
    global GEN
    set key "$kind $args"
    if {![info exists GEN($key)]} {
        set GEN($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip eq "h"} {
        getcell $GEN($key) h child 0 0
    } else {
        getcell $GEN($key) child 0 0
    }
    identify $name
}
# hv MOS without guard ring or vias; NMOS gate contact below the channel, PMOS above. With one
# gate contact the generator centres the cell on its bounding box, which puts the channel centre
# 0.095 um off the cell's origin (away from the contact): x y here is the channel centre.
proc NMOS {name x y w l {flip ""}} {
    DEV $name sg13_hv_nmos $x [expr {$y-0.095}] $flip w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1
}
proc PMOS {name x y w l {flip ""}} {
    DEV $name sg13_hv_pmos $x [expr {$y+0.095}] $flip w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
}
# source/drain contact centre from the channel centre, for gate length l (gate_to_diffcont 0.19)
proc SD {l} { expr {$l/2.0 + 0.19} }
# gate contact: M1 stub from the poly contact away from the channel, a via1 on its end and an M2
# wire from there to y2 (the cell's edge), where the port is labelled. dir -1: down, +1: up.
proc GATE {x y w dir y2 port} {
    set yg [expr {$y + $dir*($w/2.0 + 0.22)}]
    set yv [expr {$yg + $dir*0.30}]
    R m1 [expr {$x-0.15}] [expr {min($yg,$yv+$dir*0.15)}] [expr {$x+0.15}] [expr {max($yg,$yv+$dir*0.15)}]
    V via1 $x $yv
    R m2 [expr {$x-0.13}] [expr {min($yv,$y2)}] [expr {$x+0.13}] [expr {max($yv,$y2)}]
    PORT $port m2 $x [expr {$y2 - $dir*0.2}]
}
# a vertical M2 wire (0.26 wide) at x from y1 to y2
proc W2 {x y1 y2} { R m2 [expr {$x-0.13}] [expr {min($y1,$y2)}] [expr {$x+0.13}] [expr {max($y1,$y2)}] }

# ---- pavsc_switches ---------------------------------------------------------------------------
# Columns k = 0..4: the s1_k transmission gate (PMOS above NMOS) with s4_k beside the NMOS,
# mirrored so that both drains on BP_k face each other. Column 5: the s6 gate with s5 beside
# it (their OUT contacts face each other); column 6: the s3 gate, whose drain wire on VREF runs
# only between its two drains; then s2 (X to VSS). NMOS row at y = 0, a VSS substrate tap
# above it, the PMOS row at y = 4.1 in one NWell with a VDD tap along its top. Gates leave on
# M2: NMOS gates through the bottom edge, PMOS gates through the top edge.
proc pavsc_switches {} {
    global OUT
    cellname create pavsc_switches
    load pavsc_switches
    set yn 0.0 ;  set yp 4.1 ; set ybot -2.0 ; set ytop 8.0 ; set ybus 2.05
    set d45 [SD 0.45] ; set d1 [SD 1.0]
    set xc {2.5 6.0 9.5 13.0 16.5}
    set x5 20.0 ; set x6 24.0 ; set x7 26.2 ; set xr 27.4

    # substrate tap (VSS) across the cell between the rows, NWell and its tap (VDD) above
    R hvpsd 0.2 1.33 [expr {$xr-0.2}] 1.77
    R hvpsc 0.27 1.40 [expr {$xr-0.27}] 1.70
    R nwell 0.5 2.4 25.6 7.62
    R hvnsd 1.2 6.0 24.9 7.0
    R hvnsc 1.27 6.07 24.83 6.93

    foreach k {0 1 2 3 4} x $xc {
        set x4 [expr {$x-1.5}]
        NMOS xs1n$k $x $yn 1.0 0.45
        PMOS xs1p$k $x $yp 2.0 0.45
        NMOS xs4_$k $x4 $yn 1.0 0.45 h
        # BP_k: s1 drains (M2, left) and s4's drain (M1 bar across the two facing contacts)
        V via1 [expr {$x-$d45}] $yn
        V via1 [expr {$x-$d45}] [expr {$yp-0.7}]
        W2 [expr {$x-$d45}] [expr {$yn-0.15}] [expr {$yp-0.55}]
        R m1 [expr {$x4+$d45}] -0.15 [expr {$x-$d45}] 0.15
        # VB: s1 sources (M2, right) and the VB bus on M3
        V via1 [expr {$x+$d45}] $yn
        V via1 [expr {$x+$d45}] [expr {$yp-0.7}]
        W2 [expr {$x+$d45}] [expr {$yn-0.15}] [expr {$yp-0.55}]
        V via2 [expr {$x+$d45}] $ybus
        # s4's source to the VSS tap on M1
        R m1 [expr {$x4-$d45-0.13}] 0.0 [expr {$x4-$d45+0.13}] 1.6
        GATE $x $yn 1.0 -1 $ybot S1_$k
        GATE $x4 $yn 1.0 -1 $ybot S4_$k
        GATE $x $yp 2.0 1 $ytop S1B_$k
    }
    R m3 [expr {[lindex $xc 0]+$d45-0.15}] [expr {$ybus-0.15}] [expr {[lindex $xc 4]+$d45+0.15}] [expr {$ybus+0.15}]

    # s6 (OUTA to OUT) and s5 (OUT to VSS)
    NMOS xs6n $x5 $yn 1.0 0.45
    PMOS xs6p $x5 $yp 2.0 0.45
    NMOS xs5 [expr {$x5+1.5}] $yn 0.6 0.45
    foreach s {-1 1} {
        V via1 [expr {$x5+$s*$d45}] $yn
        V via1 [expr {$x5+$s*$d45}] [expr {$yp-0.7}]
        W2 [expr {$x5+$s*$d45}] [expr {$yn-0.15}] [expr {$yp-0.55}]
    }
    R m1 [expr {$x5+$d45}] -0.15 [expr {$x5+1.5-$d45}] 0.15
    R m1 [expr {$x5+1.5+$d45-0.13}] 0.0 [expr {$x5+1.5+$d45+0.13}] 1.6
    V via2 [expr {$x5+$d45}] $ybus
    GATE $x5 $yn 1.0 -1 $ybot S6
    GATE [expr {$x5+1.5}] $yn 0.6 -1 $ybot S5
    GATE $x5 $yp 2.0 1 $ytop S6B

    # s3 (OUT to VREF), long L; its drain wire on VREF joins only its two drains
    NMOS xs3n $x6 $yn 0.5 1.0
    PMOS xs3p $x6 $yp 1.0 1.0
    foreach s {-1 1} {
        V via1 [expr {$x6+$s*$d1}] $yn
        V via1 [expr {$x6+$s*$d1}] [expr {$yp-0.2}]
        W2 [expr {$x6+$s*$d1}] [expr {$yn-0.15}] [expr {$yp-0.05}]
    }
    V via2 [expr {$x6+$d1}] $ybus
    R m3 [expr {$x5+$d45-0.15}] [expr {$ybus-0.15}] [expr {$x6+$d1+0.15}] [expr {$ybus+0.15}]
    GATE $x6 $yn 0.5 -1 $ybot S3
    GATE $x6 $yp 1.0 1 $ytop S3B

    # s2 (X to VSS), minimum width: its drain contact is carried up on M1 to a via and an M2 stub
    NMOS xs2 $x7 $yn 0.3 0.45
    R m1 [expr {$x7-$d45-0.13}] 0.0 [expr {$x7-$d45+0.13}] 0.6
    V via1 [expr {$x7-$d45}] 0.4
    W2 [expr {$x7-$d45}] 0.25 2.1
    R m1 [expr {$x7+$d45-0.13}] 0.0 [expr {$x7+$d45+0.13}] 1.6
    GATE $x7 $yn 0.3 -1 $ybot S2

    # ports in the schematic's order: BP0..BP4 VB X OUT OUTA VREF VDD VSS, then the gates
    foreach k {0 1 2 3 4} x $xc { PORT BP$k m2 [expr {$x-$d45}] 2.8 }
    PORT VB m3 [expr {[lindex $xc 0]+$d45+1.0}] $ybus
    PORT X m2 [expr {$x7-$d45}] 1.9
    PORT OUT m3 [expr {$x6-1.0}] $ybus
    PORT OUTA m2 [expr {$x5-$d45}] 2.8
    PORT VREF m2 [expr {$x6-$d1}] 2.8
    PORT VDD m1 13.0 6.5
    PORT VSS m1 13.0 1.55

    select top cell
    gds write $OUT/pavsc_switches.gds
}

# ---- pavsc_caparray ---------------------------------------------------------------------------
# 30 active cap_cmim units of 16.3 x 16.3 um (0.4 pF) on a 7 x 5 grid with 5 dummies inside it,
# and a ring of dummies around it: 9 x 7 units at a pitch of 18.6 um. The map (top row first;
# 0..4 = C_S0..C_S4 on BP0..BP4, A = C_A on OUTA, D = dummy) puts every group's centroid on the
# array's centre: C_S1's one unit at the centre, C_S0 mirrored about the middle column (a pair
# beside the centre and three units whose sum is the centre), and the other groups in pairs
# through the centre; no unit has a 4-neighbour of its own group. A top plate couples to the
# bottom plates of its active neighbours as well as to its own, so the map also gives the C_S
# units and the C_A units the same mean number of active neighbours (2.8 on the sides; 2.25 and
# 2.30 on the diagonals): the ratio C_S/C_A then keeps those couplings in proportion.
set CAPMAP {
    {D D D D D D D D D}
    {D 4 A 3 D 4 D 3 D}
    {D A 0 2 4 A 0 A D}
    {D 4 A 0 1 0 A 4 D}
    {D A D A 4 2 D A D}
    {D 3 D 4 0 3 A 4 D}
    {D D D D D D D D D}
}
# Routes, kept apart by layer and place:
#  X (top plates): TopMetal1 straps between neighbouring active units in the upper half of each
#    unit (y +3..+5 across columns, x -1..+1 across rows). An active unit with no active
#    neighbour on a side has a stub of the same TopMetal1 over its own Metal5 rim there, so that
#    every active unit sees the same top-to-bottom-plate wiring. X leaves on TopMetal2 from the
#    top row's unit left of the middle column, over the top dummy, through the top edge.
#  BP0..BP4, OUTA (bottom plates): a via4 under each unit to Metal4 tracks in the lower half of
#    each row (one track height per net), which run left to Metal3 trunks under the left dummy
#    column, and on Metal3 down through the bottom edge. No bottom-plate route runs under a gap
#    that a TopMetal1 strap crosses.
#  VSS: every dummy has both plates on VSS. The ring dummies tie their top plates to their own
#    Metal5 through a TopVia1 on an outward tab, and their Metal5 plates join as a ring; the
#    inner dummies reach the ring through TopMetal2 (top plate) and a Metal4 track (bottom
#    plate). A p+ substrate tap ring around the array is tied to the Metal5 ring by via stacks.
proc V5 {x y} {
    # TopVia1 with its Metal5 and TopMetal1 pads (TV1.c 0.1, TV1.d 0.42)
    R m5 [expr {$x-0.35}] [expr {$y-0.35}] [expr {$x+0.35}] [expr {$y+0.35}]
    R m6 [expr {$x-0.85}] [expr {$y-0.85}] [expr {$x+0.85}] [expr {$y+0.85}]
    R via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
}
proc V6 {x y} {
    # TopVia2 with its TopMetal1 and TopMetal2 pads (TV2.c, TV2.d 0.5)
    R m6 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}]
    R m7 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}]
    R via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
}
proc STACK {x y} {
    # Metal1 to Metal5 at one point
    foreach v {via1 via2 via3 via4} { V $v $x $y 0.2 }
}

proc active {kind c r} { expr {[dict exists $kind $c,$r] && [dict get $kind $c,$r] ne "D"} }

proc pavsc_caparray {} {
    global OUT CAPMAP
    cellname create pavsc_caparray
    load pavsc_caparray
    set P 18.6 ;        # unit pitch: TopMetal1 1.64 um from an active unit's stub to a dummy's plate
    set hm5 8.75 ;      # half of the unit's Metal5 bottom plate
    set hmim 8.15 ;     # half of the MIM
    set htm 7.95 ;      # half of the top plate's TopMetal1
    set stub [expr {$hmim + 0.65}] ;   # a stub ends 0.65 um outside the MIM (MIM.e 0.6)
    set nets {0 BP0 1 BP1 2 BP2 3 BP3 4 BP4 A OUTA}
    # track height under a row for each net, and trunk x under the left dummy column
    set ytr {BP0 -7.9 BP1 -6.8 BP2 -5.7 BP3 -4.6 BP4 -3.5 OUTA -2.4 VSS -1.3}
    set xtr {BP0 -5.0 BP1 -3.4 BP2 -1.8 BP3 -0.2 BP4 1.4 OUTA 3.0}

    set unit [magic::gencell_makecell sg13g2::cap_cmim w 16.3 l 16.3 doports 0]
    set kind [dict create]
    for {set ri 0} {$ri < 7} {incr ri} {
        set r [expr {3 - $ri}]
        for {set c -4} {$c <= 4} {incr c} {
            set k [lindex $CAPMAP $ri [expr {$c + 4}]]
            dict set kind $c,$r $k
            set x [expr {$c*$P}] ; set y [expr {$r*$P}]
            box values ${x}um ${y}um ${x}um ${y}um
            getcell $unit child 0 0
            identify xc_[expr {$c+4}]_$ri
        }
    }

    # ---- X: TopMetal1 straps and stubs on every active unit, all four sides
    dict for {pos k} $kind {
        if {$k eq "D"} continue
        lassign [split $pos ,] c r
        set x [expr {$c*$P}] ; set y [expr {$r*$P}]
        # right and left (y +3..+5), up and down (x -1..+1)
        foreach {dc dr} {1 0 -1 0 0 1 0 -1} {
            if {[active $kind [expr {$c+$dc}] [expr {$r+$dr}]]} {
                set reach [expr {$P/2.0}]
            } else {
                set reach $stub
            }
            if {$dr == 0} {
                set xa [expr {$x + $dc*$htm}] ; set xb [expr {$x + $dc*$reach}]
                R m6 [expr {min($xa,$xb)}] [expr {$y+3.0}] [expr {max($xa,$xb)}] [expr {$y+5.0}]
            } else {
                set ya [expr {$y + $dr*$htm}] ; set yb [expr {$y + $dr*$reach}]
                R m6 [expr {$x-1.0}] [expr {min($ya,$yb)}] [expr {$x+1.0}] [expr {max($ya,$yb)}]
            }
        }
    }
    # X out on TopMetal2 from the top row's unit left of the middle, over the top dummy
    set ytop [expr {3*$P + $hm5 + 6.0}]
    set xx [expr {-$P}]
    V6 $xx [expr {2*$P}]
    R m7 [expr {$xx-1.2}] [expr {2*$P}] [expr {$xx+1.2}] $ytop

    # ---- bottom plates: via4 to the row's track, tracks to the trunks, trunks down
    set xl [expr {-4*$P}]
    set ybot [expr {-3*$P - $hm5 - 6.0}]
    set tracks [dict create]
    dict for {pos k} $kind {
        if {$k eq "D"} continue
        lassign [split $pos ,] c r
        set net [dict get $nets $k]
        set yt [expr {$r*$P + [dict get $ytr $net]}]
        V via4 [expr {$c*$P}] $yt
        set xe [expr {$c*$P + 0.3}]
        if {![dict exists $tracks $net,$r] || [dict get $tracks $net,$r] < $xe} { dict set tracks $net,$r $xe }
    }
    set ttop [dict create]
    dict for {nr xe} $tracks {
        lassign [split $nr ,] net r
        set yt [expr {$r*$P + [dict get $ytr $net]}]
        set xt [expr {$xl + [dict get $xtr $net]}]
        R m4 [expr {$xt-0.3}] [expr {$yt-0.3}] $xe [expr {$yt+0.3}]
        V via3 $xt $yt
        if {![dict exists $ttop $net] || [dict get $ttop $net] < $yt} { dict set ttop $net $yt }
    }
    dict for {net yt} $ttop {
        set xt [expr {$xl + [dict get $xtr $net]}]
        R m3 [expr {$xt-0.3}] $ybot [expr {$xt+0.3}] [expr {$yt+0.3}]
    }

    # ---- VSS: ring dummies (top plate to own bottom plate on an outward tab; bottom plates joined)
    set ext [expr {$hm5 + 3.0}]
    dict for {pos k} $kind {
        if {$k ne "D"} continue
        lassign [split $pos ,] c r
        if {abs($c) < 4 && abs($r) < 3} continue
        set x [expr {$c*$P}] ; set y [expr {$r*$P}]
        if {abs($c) == 4} {
            set s [expr {$c > 0 ? 1 : -1}]
            R m5 [expr {min($x+$s*$hm5, $x+$s*$ext)}] [expr {$y-2.0}] [expr {max($x+$s*$hm5, $x+$s*$ext)}] [expr {$y+2.0}]
            R m6 [expr {min($x+$s*$htm, $x+$s*($ext-0.3))}] [expr {$y+0.15}] [expr {max($x+$s*$htm, $x+$s*($ext-0.3))}] [expr {$y+1.85}]
            V5 [expr {$x+$s*($ext-1.15)}] [expr {$y+1.0}]
        } else {
            set s [expr {$r > 0 ? 1 : -1}]
            R m5 [expr {$x-2.0}] [expr {min($y+$s*$hm5, $y+$s*$ext)}] [expr {$x+2.0}] [expr {max($y+$s*$hm5, $y+$s*$ext)}]
            R m6 [expr {$x+0.15}] [expr {min($y+$s*$htm, $y+$s*($ext-0.3))}] [expr {$x+1.85}] [expr {max($y+$s*$htm, $y+$s*($ext-0.3))}]
            V5 [expr {$x+1.0}] [expr {$y+$s*($ext-1.15)}]
        }
        # join to the next ring dummy (right along rows, up along columns)
        if {abs($r) == 3 && $c < 4} {
            R m5 [expr {$x+$hm5-0.1}] [expr {$y-2.0}] [expr {$x+$P-$hm5+0.1}] [expr {$y+2.0}]
        }
        if {abs($c) == 4 && $r < 3} {
            R m5 [expr {$x-2.0}] [expr {$y+$hm5-0.1}] [expr {$x+2.0}] [expr {$y+$P-$hm5+0.1}]
        }
    }
    # inner dummies: top plate on TopMetal2 to the nearest ring dummy, bottom plate on a Metal4 track
    dict for {pos k} $kind {
        if {$k ne "D"} continue
        lassign [split $pos ,] c r
        if {abs($c) == 4 || abs($r) == 3} continue
        # the nearest ring dummy in a straight line (sideways where two are as near)
        set tc [expr {$c < 0 ? -4 : 4}] ; set tr $r
        if {3 - abs($r) < 4 - abs($c)} { set tc $c ; set tr [expr {$r < 0 ? -3 : 3}] }
        set x [expr {$c*$P}] ; set y [expr {$r*$P}]
        set xt [expr {$tc*$P}] ; set yt [expr {$tr*$P}]
        V6 $x [expr {$y-3.0}]
        V6 $xt [expr {$yt-3.0}]
        R m7 [expr {min($x,$xt)-1.2}] [expr {min($y,$yt)-4.2}] [expr {max($x,$xt)+1.2}] [expr {max($y,$yt)-1.8}]
        # bottom plate: along the row's VSS track to the ring dummy at the row's near end
        set xv [expr {$c < 0 ? $xl + 6.5 : 4*$P}]
        set yv [expr {$y + [dict get $ytr VSS]}]
        V via4 $x $yv
        V via4 $xv $yv
        R m4 [expr {min($x,$xv)-0.3}] [expr {$yv-0.3}] [expr {max($x,$xv)+0.3}] [expr {$yv+0.3}]
    }
    # substrate tap ring, tied to the ring's Metal5 tabs by stacks at four sides
    set tx [expr {4*$P + $ext + 1.5}] ; set ty [expr {3*$P + $ext + 1.5}]
    foreach {x1 y1 x2 y2} [list [expr {-$tx-0.5}] [expr {-$ty-0.5}] [expr {$tx+0.5}] [expr {-$ty+0.5}] \
                               [expr {-$tx-0.5}] [expr {$ty-0.5}] [expr {$tx+0.5}] [expr {$ty+0.5}] \
                               [expr {-$tx-0.5}] [expr {-$ty-0.5}] [expr {-$tx+0.5}] [expr {$ty+0.5}] \
                               [expr {$tx-0.5}] [expr {-$ty-0.5}] [expr {$tx+0.5}] [expr {$ty+0.5}]] {
        R psd $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list [expr {-$tx-0.3}] [expr {-$ty-0.3}] [expr {$tx+0.3}] [expr {-$ty+0.3}] \
                               [expr {-$tx-0.3}] [expr {$ty-0.3}] [expr {$tx+0.3}] [expr {$ty+0.3}] \
                               [expr {-$tx-0.3}] [expr {-$ty-0.3}] [expr {-$tx+0.3}] [expr {$ty+0.3}] \
                               [expr {$tx-0.3}] [expr {-$ty-0.3}] [expr {$tx+0.3}] [expr {$ty+0.3}]] {
        R psc $x1 $y1 $x2 $y2
    }
    # (each stack sits on the tap ring beyond the tab of the middle ring dummy of a side, and a
    # Metal5 piece joins it to that tab)
    foreach s {1 -1} {
        set xs [expr {$s*$tx}] ; set xa [expr {$s*(4*$P + $ext - 0.5)}] ; set xb [expr {$s*($tx + 0.3)}]
        STACK $xs -1.0
        R m5 [expr {min($xa,$xb)}] -1.6 [expr {max($xa,$xb)}] -0.4
        set ys [expr {$s*$ty}] ; set ya [expr {$s*(3*$P + $ext - 0.5)}] ; set yb [expr {$s*($ty + 0.3)}]
        STACK -1.0 $ys
        R m5 -1.6 [expr {min($ya,$yb)}] -0.4 [expr {max($ya,$yb)}]
    }

    # ports, in the schematic's order: BP0..BP4 X OUTA VSS
    foreach net {BP0 BP1 BP2 BP3 BP4} {
        PORT $net m3 [expr {$xl + [dict get $xtr $net]}] [expr {$ybot+0.5}]
    }
    PORT X m7 [expr {-$P}] [expr {$ytop-1.0}]
    PORT OUTA m3 [expr {$xl + [dict get $xtr OUTA]}] [expr {$ybot+0.5}]
    PORT VSS m5 [expr {4*$P + $hm5 + 1.5}] -1.0

    select top cell
    gds write $OUT/pavsc_caparray.gds
}

# ===================================================================================================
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

proc pavsc_ota {} {
    global OUT
    draw_pavsc_ota
    gds write $OUT/pavsc_ota.gds
}

# ===================================================================================================
# pavsc_rampsink: the ramp sink (architecture, "Layout of the core"), drawn with the OTA's row helpers
# (ota_row, ota_bus, ota_gate, ota_rail and the Metal3 verticals). Every sink and the mirror's input
# share one gate, IBR, and are built of one unit, 2u/4u: 28 units as two rows of 14 fingers on a
# common diffusion each, sources (VSS) and drains alternating, a drain strip at each end of a row
# (one finger); a dummy of the unit at each row's end on its own diffusion, all on VSS. The drain
# strips (top row first; MR0 the diode on IBR, MR1 on DR, MKk on NKk):
#   row B   MK1 MK3 MK4 MK4 MK2 MR1 MK0 MK4
#   row A   MK0 MR1 MK4 MK0 MR0 MR1 MK3 MK4
# a strip at a row's end drives one finger, the others two. This puts each group's centroid within
# 0.35 of a finger pitch of the middle in x and between the rows in y (MR0 and MK2, one strip each,
# one pitch beside the middle; MK1, a single unit, at an end). Right of the rows a channel of Metal3
# verticals, then the switch row (MSSB and MSS on SLOWB and SLOW, then the RAMP switches MS0..MS4)
# and its own channel; Metal4 trunks join the nets of the two channels (a switch row's buses in
# the first channel would cross the mirror rows' buses there). The ports stand at the top edge.
proc draw_pavsc_rampsink {} {
    set ::ota_vias {}
    array unset ::ota_vert
    array unset ::ota_row
    cellname create pavsc_rampsink
    load pavsc_rampsink
    drc off
    box values 0 0 0 0
    set x0 1.5

    # the mirror rows, A below B: dummy | 14 fingers | dummy
    set xm [expr {$x0 + [ota_width 1 4] + 0.4}]
    set xd2 [expr {$xm + [ota_width 14 4] + 0.4}]
    set xend [expr {$xd2 + [ota_width 1 4]}]
    set rows {
        A {NK0 DR NK4 NK0 IBR DR NK3 NK4} {{NK0} {DR} {NK4} {NK3}}
        B {NK1 NK3 NK4 NK4 NK2 DR NK0 NK4} {{NK1} {NK3} {NK4} {NK2} {DR} {NK0}}
    }
    set y 1.0
    foreach {r drains buses} $rows {
        set st {}
        foreach d $drains { lappend st $d VSS }
        set st [lrange $st 0 end-1]
        set ties {}
        set i [lsearch $st IBR]
        if {$i >= 0} { lappend ties $i }
        ota_row $r n $y 1 $x0 $xend $buses [list \
            [list XD${r}L 2 4 1 $x0 {VSS VSS} {VSS} {0 1}] \
            [list XM$r 2 4 14 $xm $st [ota_rep 14 IBR] $ties] \
            [list XD${r}R 2 4 1 $xd2 {VSS VSS} {VSS} {0 1}]]
        set y [ota_next $r n]
    }

    # channel 1, right of the mirror rows: a Metal3 vertical for each of their nets
    set k 0
    foreach n {VSS IBR DR NK0 NK1 NK2 NK3 NK4} {
        set XV($n) [expr {$xend + 2.0 + 0.8*$k}]
        incr k
    }
    # switch row, right of channel 1: MSSB (DR|VSS, gate SLOWB), MSS (IBR|DR, SLOW), then the RAMP
    # switches MS0..MS4 (NKk|BPk)
    set xs [expr {$xend + 2.0 + 0.8*($k - 1) + 2.0}]
    set x $xs
    set devs [list [list XMSSB 0.5 0.5 1 $x {VSS DR} {SLOWB} {}]]
    set x [expr {$x + [ota_width 1 0.5] + 1.5}]
    lappend devs [list XMSS 1 0.5 1 $x {DR IBR} {SLOW} {}]
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$x + [ota_width 1 0.5] + 1.5}]
        lappend devs [list XMS$k 1 0.5 1 $x [list NK$k BP$k] {RAMP} {}]
    }
    set xe [expr {$x + [ota_width 1 0.5]}]
    ota_row SW n 1.0 1 $xs $xe {{BP0} {BP1} {BP2} {BP3} {BP4} {NK0} {NK1} {NK2} {NK3} {NK4} {IBR} {DR}} $devs
    # channel 2, right of the switch row; the nets of both channels are joined on Metal4
    set k 0
    foreach n {IBR DR NK0 NK1 NK2 NK3 NK4 BP0 BP1 BP2 BP3 BP4 SLOWB SLOW RAMP RAMPB} {
        set XW($n) [expr {$xe + 2.0 + 0.8*$k}]
        incr k
    }

    foreach n {NK0 DR NK4 NK3} { ota_bus A $n $XV($n) }
    foreach n {NK1 NK3 NK4 NK2 DR NK0} { ota_bus B $n $XV($n) }
    foreach r {A B} { ota_gate $r 1 0 $XV(IBR) }
    foreach n {BP0 BP1 BP2 BP3 BP4 NK0 NK1 NK2 NK3 NK4 IBR DR} { ota_bus SW $n $XW($n) }
    ota_gate SW 0 2 $XW(SLOWB)
    ota_gate SW 1 1 $XW(SLOW)
    for {set k 2} {$k < 7} {incr k} { ota_gate SW $k 0 $XW(RAMP) }
    # the rails (the switch row's runs on Metal1 under channel 1)
    foreach r {A B SW} { ota_rail $r $XV(VSS) }
    set y 2.0
    foreach n {IBR DR NK0 NK1 NK2 NK3 NK4} {
        ota_trunk $n $y [list $XV($n) $XW($n)]
        set y [expr {$y + 1.0}]
    }

    # ports at the top edge, on the verticals (RAMPB, which no device uses, on a piece of its own)
    set ytop [expr {[dict get $::ota_row(B) yt] + 2.0}]
    foreach n {BP0 BP1 BP2 BP3 BP4 RAMP SLOW SLOWB} { ota_vpt $n $XW($n) $ytop }
    foreach n {VSS IBR} { ota_vpt $n $XV($n) $ytop }
    ota_vpt RAMPB $XW(RAMPB) [expr {$ytop - 1.0}]
    ota_vpt RAMPB $XW(RAMPB) $ytop
    ota_verticals
    ota_paint_vias
    foreach n {BP0 BP1 BP2 BP3 BP4 RAMP RAMPB SLOW SLOWB} { ota_port $n m3 $XW($n) $ytop }
    foreach n {VSS IBR} { ota_port $n m3 $XV($n) $ytop }
    select top cell
}

proc pavsc_rampsink {} {
    global OUT
    draw_pavsc_rampsink
    gds write $OUT/pavsc_rampsink.gds
}

# ===================================================================================================
# pavsc_ibias: the constant-gm bias (architecture, "Layout of the core"), drawn with the OTA's row
# helpers. Rows from the bottom (all gates on top):
#   N1   the beta multiplier's NMOS, one unit 2u/2u on gate VBN: MN2 (8x, sources on RS) in two halves
#        of 8 fingers, between them MO3|MN1 on one diffusion (IBCP|S|VBN|S, the diode's strip tied
#        to the gate bar), so that MN1 and MN2 share a centroid; a dummy unit at each end, all on VSS
#   N2   MSU|MLK (one 2-finger device VBP|S|S_node, gates S and VBN), MRS and MOFF2 (gate ENB)
#   P    in the NWell: the PMOS mirror, one unit 2u/4u on gate VBP, 8 fingers with the drains
#        MO2 | MP1 | MP2 | MO1 | MO4 (IBCN, VBN, VBP = the diode, IBOTA, IBRMP; the ends one finger,
#        the others two), a dummy at each end on VDD; then MOFF1 (gate EN)
# Right of the rows a channel of Metal3 verticals, one a net, with the ports at the top edge; right
# of it the kick capacitor CK (cap_cmim 7 x 7 um: EN on TopMetal1, S on Metal5, each taken to the
# channel on Metal4), then R1, rppd 0.5 um wide, as RNX straight segments of RLF um in series (the
# generator's folded form, snake, leaves a gap of 0.13 um between the body and the last head, and
# salicide block over that head's contact), both ends at the bottom, taken to RS and VSS on Metal2.
# Netgen merges the segments into one 600 um body; in simulation each head adds 70 ohm (the
# model's rzspec/w), so the 38 heads more than one body's two add 2.7 kOhm to about 308 kOhm
# (+0.9 %). Magic writes rppd without the EXTBlock layer (GDS 111/0) that the kit's deck and Magic's
# own GDS input need to see the resistor: the resistor's cell is given it as a mask hint
# (MASKHINTS_EXTBLOCK), which Magic writes as that layer, over the resistor's poly grown by 0.18 um.
set RNX 20
set RLF 30.0
proc draw_pavsc_ibias {} {
    global RNX RLF
    set ::ota_vias {}
    array unset ::ota_vert
    array unset ::ota_row
    cellname create pavsc_ibias
    load pavsc_ibias
    drc off
    box values 0 0 0 0
    set x0 1.5

    # ---- N1: dummy | MN2 (8) | MO3|MN1 (3) | MN2 (8) | dummy, all 2u/2u on VBN
    set st {} ; for {set i 0} {$i <= 8} {incr i} { lappend st [expr {$i % 2 ? "VBP" : "RS"}] }
    set x $x0
    set devs [list [list XD1L 2 2 1 $x {VSS VSS} {VSS} {0 1}]]
    set x [expr {$x + [ota_width 1 2] + 0.4}]
    lappend devs [list XMN2A 2 2 8 $x $st [ota_rep 8 VBN] {}]
    set x [expr {$x + [ota_width 8 2] + 0.4}]
    lappend devs [list XMN1O3 2 2 3 $x {IBCP VSS VBN VSS} [ota_rep 3 VBN] {2}]
    set x [expr {$x + [ota_width 3 2] + 0.4}]
    lappend devs [list XMN2B 2 2 8 $x $st [ota_rep 8 VBN] {}]
    set x [expr {$x + [ota_width 8 2] + 0.4}]
    lappend devs [list XD1R 2 2 1 $x {VSS VSS} {VSS} {0 1}]
    set xend [expr {$x + [ota_width 1 2]}]
    ota_row N1 n 1.0 1 $x0 $xend {{RS} {VBP} {IBCP}} $devs

    # ---- N2: MSU|MLK (VBP|S|S_node, gates S, VBN), MRS (0.5u/10u, ENB), MOFF2 (ENB)
    set x $x0
    set devs [list [list XMSULK 1 1 2 $x {VBP VSS S} {S VBN} {}]]
    set x [expr {$x + [ota_width 2 1] + 1.5}]
    lappend devs [list XMRS 0.5 10 1 $x {S VSS} {ENB} {}]
    set x [expr {$x + [ota_width 1 10] + 1.5}]
    lappend devs [list XOFF2 0.5 0.5 1 $x {VBN VSS} {ENB} {}]
    ota_row N2 n [ota_next N1 n] 1 $x0 $xend {{VBP} {S} {VBN}} $devs

    # ---- P: dummy | the mirror (8 fingers 2u/4u on VBP) | dummy, MOFF1 (EN), in the NWell
    set x $x0
    set devs [list [list XDPL 2 4 1 $x {VDD VDD} {VDD} {0 1}]]
    set x [expr {$x + [ota_width 1 4] + 0.4}]
    lappend devs [list XMP 2 4 8 $x {IBCN VDD VBN VDD VBP VDD IBOTA VDD IBRMP} [ota_rep 8 VBP] {4}]
    set x [expr {$x + [ota_width 8 4] + 0.4}]
    lappend devs [list XDPR 2 4 1 $x {VDD VDD} {VDD} {0 1}]
    set x [expr {$x + [ota_width 1 4] + 1.5}]
    lappend devs [list XOFF1 0.5 0.5 1 $x {VBP VDD} {EN} {}]
    set xp [expr {$x + [ota_width 1 0.5]}]
    set xend [expr {max($xend, $xp)}]
    ota_row P p [expr {[ota_next N2 p 2] + 3.0}] 1 $x0 $xend {{IBCN} {VBN} {VBP} {IBOTA} {IBRMP}} $devs
    ota_box nwell [expr {$x0 - 1.0}] [expr {[dict get $::ota_row(P) y0] - 1.2}] \
                  [expr {$xend + 1.0}] [expr {[dict get $::ota_row(P) yt] + 1.2}]

    # ---- the channel
    set k 0
    foreach n {VSS VDD RS VBN VBP S IBCP IBCN IBOTA IBRMP ENB EN} {
        set XV($n) [expr {$xend + 2.0 + 0.8*$k}]
        incr k
    }
    set xch [expr {$xend + 2.0 + 0.8*($k - 1)}]
    foreach n {RS VBP IBCP} { ota_bus N1 $n $XV($n) }
    foreach k {1 2 3} { ota_gate N1 $k 0 $XV(VBN) }
    foreach n {VBP S VBN} { ota_bus N2 $n $XV($n) }
    ota_gate N2 2 0 $XV(ENB)
    ota_gate N2 3 0 $XV(ENB)
    ota_gate N2 0 1 $XV(S)
    ota_gate N2 1 2 $XV(VBN)
    foreach n {IBCN VBN VBP IBOTA IBRMP} { ota_bus P $n $XV($n) }
    ota_gate P 1 0 $XV(VBP)
    ota_gate P 3 1 $XV(EN)
    foreach r {N1 N2} { ota_rail $r $XV(VSS) }
    ota_rail P $XV(VDD)
    set ytop [expr {[dict get $::ota_row(P) yt] + 3.0}]

    # ---- CK, right of the channel: S from a Metal5 tab, EN from a TopMetal1 tab through a TopVia1,
    # each by a via4 onto Metal4 and across to its vertical
    set xc [expr {$xch + 2.0 + 3.0 + 4.1}]
    set yc [expr {$ytop - 6.0}]
    set c [magic::gencell_makecell sg13g2::cap_cmim w 7 l 7 doports 0]
    box values [ota_g $xc]um [ota_g $yc]um [ota_g $xc]um [ota_g $yc]um
    getcell $c child 0 0
    identify XCK
    set yen [expr {$yc + 2.2}] ; set ys [expr {$yc - 2.2}]
    set xv5 [expr {$xc - 5.6}] ; set xv4 [expr {$xc - 6.8}]
    ota_box m6 [expr {$xc - 3.3}] [expr {$yen - 0.85}] [expr {$xv5 - 0.85}] [expr {$yen + 0.85}]
    V5 $xv5 $yen
    ota_box m5 [expr {$xv5 - 0.35}] [expr {$yen - 0.2}] [expr {$xv4 - 0.2}] [expr {$yen + 0.2}]
    ota_box m5 [expr {$xc - 4.1}] [expr {$ys - 0.5}] [expr {$xv4 - 0.2}] [expr {$ys + 0.5}]
    foreach {n y} [list EN $yen S $ys] {
        V via4 $xv4 $y 0.2
        ota_box m4 [expr {$XV($n) - 0.2}] [expr {$y - 0.25}] [expr {$xv4 + 0.2}] [expr {$y + 0.25}]
        ota_via 3 $XV($n) $y
        ota_vpt $n $XV($n) $y
    }

    # ---- R1, right of CK: RNX straight segments of RLF um side by side (one cell of the generator,
    # pitch 0.98 um), joined in series by Metal1 straps between neighbouring heads, top and bottom
    # in turn, so that both ends are at the bottom: RS from the left one, VSS from the right one
    # (down 1 um first), each through a via1 onto Metal2 and on to the channel
    set hx [expr {($RNX - 1)*0.98/2.0 + 0.25}]
    set hy [expr {$RLF/2.0 + 0.43}]
    set yh [expr {$RLF/2.0 + 0.24}]
    set xr [expr {$xc + 4.1 + 2.0 + $hx + 0.18}]
    set yr [expr {-1.0 + $yh}]
    # (the generator draws where the box stands: the resistor is made with the box at the origin)
    box values 0 0 0 0
    set c [magic::gencell_makecell sg13g2::rppd w 0.5 l $RLF nx $RNX guard 0 bar 0 vias 0 doports 0]
    # EXTBlock over the resistor's poly grown by 0.18 um, as a mask hint of the resistor's own cell
    # (Magic's GDS input finds the resistor only where EXTBlock is in the same cell)
    load $c
    set u [units]
    units microns
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" [expr {-$hx - 0.18}] [expr {-$hy - 0.18}] \
        [expr {$hx + 0.18}] [expr {$hy + 0.18}]]
    units {*}$u
    load pavsc_ibias
    box values [ota_g $xr]um [ota_g $yr]um [ota_g $xr]um [ota_g $yr]um
    getcell $c child 0 0
    identify XR1
    set xt [expr {($RNX - 1)*0.98/2.0}]
    for {set i 0} {$i < $RNX - 1} {incr i} {
        set xa [expr {$xr - $xt + 0.98*$i}]
        set yy [expr {$yr + ($i % 2 ? -$yh : $yh)}]
        ota_box m1 [expr {$xa - 0.23}] [expr {$yy - 0.145}] [expr {$xa + 0.98 + 0.23}] [expr {$yy + 0.145}]
    }
    set yt -1.0
    V via1 [expr {$xr - $xt}] $yt
    V via1 [expr {$xr + $xt}] $yt
    ota_box m2 [expr {$XV(RS) - 0.2}] [expr {$yt - 0.2}] [expr {$xr - $xt + 0.18}] [expr {$yt + 0.2}]
    ota_box m2 [expr {$xr + $xt - 0.18}] [expr {$yt - 1.2}] [expr {$xr + $xt + 0.18}] [expr {$yt + 0.185}]
    ota_box m2 [expr {$XV(VSS) - 0.2}] [expr {$yt - 1.2}] [expr {$xr + $xt + 0.18}] [expr {$yt - 0.8}]
    ota_via 2 $XV(RS) $yt
    ota_vpt RS $XV(RS) $yt
    ota_via 2 $XV(VSS) [expr {$yt - 1.0}]
    ota_vpt VSS $XV(VSS) [expr {$yt - 1.0}]

    # ---- ports at the top edge, in the schematic's order
    foreach n {VDD VSS EN ENB IBOTA IBCN IBCP IBRMP} { ota_vpt $n $XV($n) $ytop }
    ota_verticals
    ota_paint_vias
    foreach n {VDD VSS EN ENB IBOTA IBCN IBCP IBRMP} { ota_port $n m3 $XV($n) $ytop }
    select top cell
}

proc pavsc_ibias {} {
    global OUT
    draw_pavsc_ibias
    gds write $OUT/pavsc_ibias.gds
}

pavsc_switches
pavsc_caparray
pavsc_ota
pavsc_rampsink
pavsc_ibias
quit -noprompt
