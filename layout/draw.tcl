# ==================================================================================================
# layout/draw.tcl
# Drawing steps shared by the drawn cells
# ==================================================================================================

file mkdir build/layout
drc off

# ---- Boxes, vias and ports -----------------------------------------------------------------------

# box in um
proc R {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut with square pads
# Pads are 0.3 um for the 0.05 um endcap enclosure, and 0.4 um where a pad stands alone to meet
# the minimum metal area.
proc V {via x y {h 0.15}} {
    set lo [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $via]
    set hi [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $via]
    R $lo [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    R $hi [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    R $via [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# TopVia1 and its pads (TV1.c 0.1, TV1.d 0.42)
proc V5 {x y} {
    R m5 [expr {$x-0.35}] [expr {$y-0.35}] [expr {$x+0.35}] [expr {$y+0.35}]
    R m6 [expr {$x-0.85}] [expr {$y-0.85}] [expr {$x+0.85}] [expr {$y+0.85}]
    R via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
}

# port label on metal
proc PORT {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ---- Boxes and vias on the 5 nm grid -------------------------------------------------------------

proc on_grid {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }

proc shape {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1,$x2)}]]um [on_grid [expr {min($y1,$y2)}]]um \
               [on_grid [expr {max($x1,$x2)}]]um [on_grid [expr {max($y1,$y2)}]]um
    paint $layer
}

# Collect the vias and paint them last, over the wires they join. The cut is drawn 0.2 um (one
# 0.19 um cut) with 0.3 um pads, and a via1 on a 0.26 um Metal1 strip keeps the strip's width.
set vias {}
proc add_via {k x y {narrow 0}} { lappend ::vias [list $k $x $y $narrow] }

proc paint_vias {} {
    foreach v $::vias {
        lassign $v k x y narrow
        set lo [dict get {1 m1 2 m2 3 m3} $k]
        set hi [dict get {1 m2 2 m3 3 m4} $k]
        set hx [expr {$narrow ? 0.13 : 0.15}]
        shape $lo [expr {$x-$hx}] [expr {$y-0.16}] [expr {$x+$hx}] [expr {$y+0.16}]
        shape $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
        shape via$k [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
    set ::vias {}
}

# port label on the grid
proc pin {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    port make
}

# ---- Devices -------------------------------------------------------------------------------------

# one hv MOS, no guard ring or vias
# With one gate contact (g is t or b) the generator centres the cell on its bounding box, so place
# the cell 0.095 um off the channel centre, away from the contact. Returns the strips' x.
array set fets {}
proc fet {name kind w l nf xc yc g} {
    set key "$kind $w $l $nf $g"
    if {![info exists ::fets($key)]} {
        set ::fets($key) [magic::gencell_makecell sg13g2::sg13_hv_$kind w $w l $l nf $nf guard 0 \
            topc [expr {$g eq "t"}] botc [expr {$g eq "b"}] viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    set oy [expr {$g eq "t" ? $yc + 0.095 : $yc - 0.095}]
    box values [on_grid $xc]um [on_grid $oy]um [on_grid $xc]um [on_grid $oy]um
    getcell $::fets($key) child 0 0
    identify $name
    set p [expr {$l + 0.38}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$xc + ($i - $nf/2.0)*$p}] }
    return $xs
}

proc fet_width {nf l} { expr {$nf*($l + 0.38) + 0.3} }

proc repeat {n args} {
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l {*}$args }
    return $l
}

# ---- Rows ----------------------------------------------------------------------------------------

# one row of devices on its tap rail
#   kind    n (p+ rail on VSS) or p (n+ rail on VDD, 1 um wide)
#   y0      centre of the rail
#   s       1 for devices above the rail and gates on top, -1 mirrored
#   buses   nets at each bus height, nearest the devices first
#   devs    {name w l nf x0 strips gates ties} a device, x0 the left end of its diffusion,
#           nf + 1 strip nets, nf gate nets, ties the strips tied up to their gate bar
#   xa xb   ends of the rail
array set rows {}
proc row {rname kind y0 s xa xb buses devs} {
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set hr [expr {$kind eq "n" ? 0.2 : 0.45}]
    set nb [expr {max(1, [llength $buses])}]
    set d0 [expr {$hr + 0.45 + 0.8*($nb - 1)}]

    # bus heights
    set busy {}
    set j 0
    foreach group $buses {
        foreach net $group { dict set busy $net [expr {$y0 + $s*($d0 - 0.8*$j)}] }
        incr j
    }
    set yb [expr {$y0 + $s*($d0 + 1.05)}]

    # tap rail
    if {$kind eq "n"} {
        shape hvpsd $xa [expr {$y0-0.22}] $xb [expr {$y0+0.22}]
        shape hvpsc [expr {$xa+0.07}] [expr {$y0-0.15}] [expr {$xb-0.07}] [expr {$y0+0.15}]
        shape m1 $xa [expr {$y0-0.2}] $xb [expr {$y0+0.2}]
    } else {
        shape hvnsd $xa [expr {$y0-0.5}] $xb [expr {$y0+0.5}]
        shape hvnsc [expr {$xa+0.14}] [expr {$y0-0.36}] [expr {$xb-0.14}] [expr {$y0+0.36}]
        shape m1 $xa [expr {$y0-0.45}] $xb [expr {$y0+0.45}]
    }

    # devices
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
        set xs [fet $name [expr {$kind eq "n" ? "nmos" : "pmos"}] $w $l $nf $xc $yc \
                    [expr {$s > 0 ? "t" : "b"}]]
        dict set strips $name $xs

        # strips down to the rail or their bus
        foreach x $xs net $snets {
            set ye [expr {$yb + $s*0.07}]
            if {$net eq $rail} {
                shape m1 [expr {$x-0.13}] $ye [expr {$x+0.13}] $y0
            } elseif {$net ne "-" && [dict exists $busy $net]} {
                set yy [dict get $busy $net]
                shape m1 [expr {$x-0.13}] $ye [expr {$x+0.13}] [expr {$yy - $s*0.16}]
                add_via 1 $x $yy 1
                dict lappend ext $net $x
            }
        }

        # gate bars, one a group of fingers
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
                    shape m1 [expr {$xt-0.13}] [expr {$yt - $s*0.07}] [expr {$xt+0.13}] $g1
                }
            }
            shape m1 $bx1 $g1 $bx2 $g2
            lappend gates [list [lindex $gnets $i] $bx1 $bx2 $yt]
            set i [expr {$j + 1}]
        }
    }

    # Metal2 buses over their strips
    dict for {net xl} $ext {
        set yy [dict get $busy $net]
        shape m2 [expr {[tcl::mathfunc::min {*}$xl]-0.25}] [expr {$yy-0.2}] \
                 [expr {[tcl::mathfunc::max {*}$xl]+0.25}] [expr {$yy+0.2}]
    }
    set ::rows($rname) [dict create kind $kind y0 $y0 s $s yb $yb yt $ytmax busy $busy \
        strips $strips gates $gates xa $xa xb $xb ext $ext]
    return $::rows($rname)
}

# rail centre of the next row
# Keep 1.45 um of diffusion gap for the THKOX spacing, and 0.35 um of Metal1 beyond the gate bars
# and the gate lines above level 0.
proc next_row {rname kind2 {lines 0}} {
    set r $::rows($rname)
    set s [dict get $r s]
    set yt [dict get $r yt]
    set half [expr {$kind2 eq "n" ? 0.22 : 0.5}]
    set mh [expr {$kind2 eq "n" ? 0.2 : 0.45}]
    set d [expr {max(1.45 + $half, 0.54 + 0.8*$lines + 0.35 + $mh)}]
    expr {$yt + $s*$d}
}

# ---- Channel wires -------------------------------------------------------------------------------

# gate bar k to a vertical at xv, on Metal2 at level lv
# A line above level 0 climbs to its level on Metal1 first.
proc gate_line {rname k lv xv {via2 1}} {
    set r $::rows($rname)
    set s [dict get $r s]
    lassign [lindex [dict get $r gates] $k] net bx1 bx2 yt
    set ytm [dict get $r yt]
    set yl [expr {$ytm + $s*(0.34 + 0.8*$lv)}]
    set xg [expr {($bx1 + $bx2)/2.0}]
    if {$xv < $bx1} {
        set xg [expr {$bx1 + 0.15}]
    } elseif {$xv > $bx2} {
        set xg [expr {$bx2 - 0.15}]
    }
    if {abs($yl - ($yt + $s*0.34)) > 0.01} {
        shape m1 [expr {$xg-0.15}] [expr {$yt + $s*0.34}] [expr {$xg+0.15}] $yl
    }
    add_via 1 $xg $yl
    shape m2 $xg [expr {$yl-0.2}] $xv [expr {$yl+0.2}]
    if {$via2} { add_via 2 $xv $yl }
    vertical_point $net $xv $yl
    return $yl
}

# bus of a row to a vertical at xv
proc bus {rname net xv} {
    set r $::rows($rname)
    set yy [dict get [dict get $r busy] $net]
    set xl [dict get [dict get $r ext] $net]
    set x1 [tcl::mathfunc::min {*}$xl] ; set x2 [tcl::mathfunc::max {*}$xl]
    if {$xv < $x1} { shape m2 [expr {$xv-0.15}] [expr {$yy-0.2}] $x1 [expr {$yy+0.2}] }
    if {$xv > $x2} { shape m2 $x2 [expr {$yy-0.2}] [expr {$xv+0.15}] [expr {$yy+0.2}] }
    add_via 2 $xv $yy
    vertical_point $net $xv $yy
    return $yy
}

# rail of a row to a vertical at xv
proc rail {rname xv} {
    set r $::rows($rname)
    set y0 [dict get $r y0]
    set h [expr {[dict get $r kind] eq "n" ? 0.2 : 0.45}]
    shape m1 [expr {min($xv-0.2, [dict get $r xa])}] [expr {$y0-$h}] \
             [expr {max($xv+0.2, [dict get $r xb])}] [expr {$y0+$h}]
    shape m2 [expr {$xv-0.2}] [expr {$y0-0.2}] [expr {$xv+0.2}] [expr {$y0+0.2}]
    add_via 1 $xv $y0
    add_via 2 $xv $y0
    vertical_point [expr {[dict get $r kind] eq "n" ? "VSS" : "VDD"}] $xv $y0
}

# Metal3 verticals, each from its lowest to its highest point
array set vertical {}
proc vertical_point {net x y} { lappend ::vertical([list $net [on_grid $x]]) $y }

proc draw_verticals {} {
    foreach key [array names ::vertical] {
        lassign $key net x
        set ys $::vertical($key)
        shape m3 [expr {$x-0.2}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] \
                 [expr {$x+0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
    }
}

# Metal4 trunk across verticals
proc trunk {net y xs} {
    shape m4 [expr {[tcl::mathfunc::min {*}$xs]-0.2}] [expr {$y-0.25}] \
             [expr {[tcl::mathfunc::max {*}$xs]+0.2}] [expr {$y+0.25}]
    foreach x $xs { add_via 3 $x $y ; vertical_point $net $x $y }
}
