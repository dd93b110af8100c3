# ==================================================================================================
# layout/pavsc_caparray.tcl
# Common-centroid MIM array of the core
# ==================================================================================================
source layout/draw.tcl

# ---- Map -----------------------------------------------------------------------------------------

# unit map, top row first
# A digit k is a unit of C_Sk on BPk, A one of C_A on OUTA and D a dummy. The map also gives the
# C_S and C_A units the same mean number of active neighbours, because a top plate couples to its
# neighbours' bottom plates too.
set CAPMAP {
    {D D D D D D D D D}
    {D 4 A 3 D 4 D 3 D}
    {D A 0 2 4 A 0 A D}
    {D 4 A 0 1 0 A 4 D}
    {D A D A 4 2 D A D}
    {D 3 D 4 0 3 A 4 D}
    {D D D D D D D D D}
}

# ---- Vias ----------------------------------------------------------------------------------------

# TopVia2 and its pads (TV2.c, TV2.d 0.5)
proc V6 {x y} {
    R m6 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}]
    R m7 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}]
    R via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
}

# Metal1 to Metal5 at one point
proc STACK {x y} {
    foreach v {via1 via2 via3 via4} { V $v $x $y 0.2 }
}

proc active {kind c r} { expr {[dict exists $kind $c,$r] && [dict get $kind $c,$r] ne "D"} }

# ---- Units ---------------------------------------------------------------------------------------

cellname create pavsc_caparray
load pavsc_caparray

set P    18.6 ;                    # pitch for 1.64 um of TopMetal1 from a stub to a dummy
set hm5  8.75 ;                    # half of the Metal5 bottom plate
set hmim 8.15 ;                    # half of the MIM
set htm  7.95 ;                    # half of the TopMetal1 top plate
set stub [expr {$hmim + 0.65}] ;   # 0.65 um outside the MIM (MIM.e 0.6)
set nets {0 BP0 1 BP1 2 BP2 3 BP3 4 BP4 A OUTA}

# track heights under a row, trunks under the left dummy column
set ytr {BP0 -7.9  BP1 -6.8  BP2 -5.7  BP3 -4.6  BP4 -3.5  OUTA -2.4  VSS -1.3}
set xtr {BP0 -5.0  BP1 -3.4  BP2 -1.8  BP3 -0.2  BP4  1.4  OUTA  3.0}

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

# ---- X -------------------------------------------------------------------------------------------

# Give every active unit a TopMetal1 strap or a stub on each side, so that every unit sees the
# same top-to-bottom-plate wiring.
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

# out on TopMetal2 over the top dummy
set ytop [expr {3*$P + $hm5 + 6.0}]
set xx [expr {-$P}]
V6 $xx [expr {2*$P}]
R m7 [expr {$xx-1.2}] [expr {2*$P}] [expr {$xx+1.2}] $ytop

# ---- Bottom plates -------------------------------------------------------------------------------

# Keep the bottom-plate routes out from under the gaps that a TopMetal1 strap crosses.
set xl [expr {-4*$P}]
set ybot [expr {-3*$P - $hm5 - 6.0}]

# via4 to the row's track
set tracks [dict create]
dict for {pos k} $kind {
    if {$k eq "D"} continue
    lassign [split $pos ,] c r
    set net [dict get $nets $k]
    set yt [expr {$r*$P + [dict get $ytr $net]}]
    V via4 [expr {$c*$P}] $yt
    set xe [expr {$c*$P + 0.3}]
    if {![dict exists $tracks $net,$r] || [dict get $tracks $net,$r] < $xe} {
        dict set tracks $net,$r $xe
    }
}

# Metal4 tracks to the trunks
set ttop [dict create]
dict for {nr xe} $tracks {
    lassign [split $nr ,] net r
    set yt [expr {$r*$P + [dict get $ytr $net]}]
    set xt [expr {$xl + [dict get $xtr $net]}]
    R m4 [expr {$xt-0.3}] [expr {$yt-0.3}] $xe [expr {$yt+0.3}]
    V via3 $xt $yt
    if {![dict exists $ttop $net] || [dict get $ttop $net] < $yt} { dict set ttop $net $yt }
}

# Metal3 trunks down through the bottom edge
dict for {net yt} $ttop {
    set xt [expr {$xl + [dict get $xtr $net]}]
    R m3 [expr {$xt-0.3}] $ybot [expr {$xt+0.3}] [expr {$yt+0.3}]
}

# ---- Dummies on VSS ------------------------------------------------------------------------------

# ring dummies, top plate to own Metal5 on an outward tab
set ext [expr {$hm5 + 3.0}]
dict for {pos k} $kind {
    if {$k ne "D"} continue
    lassign [split $pos ,] c r
    if {abs($c) < 4 && abs($r) < 3} continue
    set x [expr {$c*$P}] ; set y [expr {$r*$P}]
    if {abs($c) == 4} {
        set s [expr {$c > 0 ? 1 : -1}]
        R m5 [expr {min($x+$s*$hm5, $x+$s*$ext)}] [expr {$y-2.0}] \
             [expr {max($x+$s*$hm5, $x+$s*$ext)}] [expr {$y+2.0}]
        R m6 [expr {min($x+$s*$htm, $x+$s*($ext-0.3))}] [expr {$y+0.15}] \
             [expr {max($x+$s*$htm, $x+$s*($ext-0.3))}] [expr {$y+1.85}]
        V5 [expr {$x+$s*($ext-1.15)}] [expr {$y+1.0}]
    } else {
        set s [expr {$r > 0 ? 1 : -1}]
        R m5 [expr {$x-2.0}] [expr {min($y+$s*$hm5, $y+$s*$ext)}] \
             [expr {$x+2.0}] [expr {max($y+$s*$hm5, $y+$s*$ext)}]
        R m6 [expr {$x+0.15}] [expr {min($y+$s*$htm, $y+$s*($ext-0.3))}] \
             [expr {$x+1.85}] [expr {max($y+$s*$htm, $y+$s*($ext-0.3))}]
        V5 [expr {$x+1.0}] [expr {$y+$s*($ext-1.15)}]
    }
    # Metal5 to the next ring dummy, right along rows and up along columns
    if {abs($r) == 3 && $c < 4} {
        R m5 [expr {$x+$hm5-0.1}] [expr {$y-2.0}] [expr {$x+$P-$hm5+0.1}] [expr {$y+2.0}]
    }
    if {abs($c) == 4 && $r < 3} {
        R m5 [expr {$x-2.0}] [expr {$y+$hm5-0.1}] [expr {$x+2.0}] [expr {$y+$P-$hm5+0.1}]
    }
}

# inner dummies to the nearest ring dummy
dict for {pos k} $kind {
    if {$k ne "D"} continue
    lassign [split $pos ,] c r
    if {abs($c) == 4 || abs($r) == 3} continue
    # in a straight line, sideways where two are as near
    set tc [expr {$c < 0 ? -4 : 4}] ; set tr $r
    if {3 - abs($r) < 4 - abs($c)} { set tc $c ; set tr [expr {$r < 0 ? -3 : 3}] }
    set x [expr {$c*$P}] ; set y [expr {$r*$P}]
    set xt [expr {$tc*$P}] ; set yt [expr {$tr*$P}]
    # top plate on TopMetal2
    V6 $x [expr {$y-3.0}]
    V6 $xt [expr {$yt-3.0}]
    R m7 [expr {min($x,$xt)-1.2}] [expr {min($y,$yt)-4.2}] [expr {max($x,$xt)+1.2}] \
        [expr {max($y,$yt)-1.8}]
    # bottom plate on the row's VSS track
    set xv [expr {$c < 0 ? $xl + 6.5 : 4*$P}]
    set yv [expr {$y + [dict get $ytr VSS]}]
    V via4 $x $yv
    V via4 $xv $yv
    R m4 [expr {min($x,$xv)-0.3}] [expr {$yv-0.3}] [expr {max($x,$xv)+0.3}] [expr {$yv+0.3}]
}

# ---- Substrate tap ring --------------------------------------------------------------------------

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

# stacks beyond the middle ring dummy of each side, joined to its tab on Metal5
foreach s {1 -1} {
    set xs [expr {$s*$tx}] ; set xa [expr {$s*(4*$P + $ext - 0.5)}] ; set xb [expr {$s*($tx + 0.3)}]
    STACK $xs -1.0
    R m5 [expr {min($xa,$xb)}] -1.6 [expr {max($xa,$xb)}] -0.4
    set ys [expr {$s*$ty}] ; set ya [expr {$s*(3*$P + $ext - 0.5)}] ; set yb [expr {$s*($ty + 0.3)}]
    STACK -1.0 $ys
    R m5 -1.6 [expr {min($ya,$yb)}] -0.4 [expr {max($ya,$yb)}]
}

# ---- Ports ---------------------------------------------------------------------------------------

# in the schematic's order
foreach net {BP0 BP1 BP2 BP3 BP4} {
    PORT $net m3 [expr {$xl + [dict get $xtr $net]}] [expr {$ybot+0.5}]
}
PORT X    m7 [expr {-$P}] [expr {$ytop-1.0}]
PORT OUTA m3 [expr {$xl + [dict get $xtr OUTA]}] [expr {$ybot+0.5}]
PORT VSS  m5 [expr {4*$P + $hm5 + 1.5}] -1.0

select top cell
gds write build/layout/pavsc_caparray.gds
quit -noprompt
