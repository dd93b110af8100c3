# pavsc_core: the drawn leaf cells of the programmable-gain core (architecture, "Layout of the
# core"). Devices come from the kit's own generators (ihp-sg13g2-fet.tcl, ihp-sg13g2-cap.tcl);
# every wire, tap and well is painted here with explicit boxes. One proc a cell; each writes
# build/layout/CELL.gds. Run from the project's root by `make layout`:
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

pavsc_switches
pavsc_caparray
quit -noprompt
