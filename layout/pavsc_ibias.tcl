# ==================================================================================================
# layout/pavsc_ibias.tcl
# Constant-gm bias of the OTA and ramp sink
# ==================================================================================================
source layout/draw.tcl

# The three rows have their gates on top. The channel, CK and R1 follow to the right.
set RNX 20 ;     # R1 segments
set RLF 30.0 ;   # R1 segment length (um)

cellname create pavsc_ibias
load pavsc_ibias
box values 0 0 0 0
set x0 1.5

# ---- N1 ------------------------------------------------------------------------------------------

# beta multiplier NMOS
# MN2 is split in two halves around MN1, so that the two share a centroid.
set st {} ; for {set i 0} {$i <= 8} {incr i} { lappend st [expr {$i % 2 ? "VBP" : "RS"}] }
set x $x0
set devs [list [list XD1L 2 2 1 $x {VSS VSS} {VSS} {0 1}]]
set x [expr {$x + [fet_width 1 2] + 0.4}]
lappend devs [list XMN2A 2 2 8 $x $st [repeat 8 VBN] {}]
set x [expr {$x + [fet_width 8 2] + 0.4}]
lappend devs [list XMN1O3 2 2 3 $x {IBCP VSS VBN VSS} [repeat 3 VBN] {2}]
set x [expr {$x + [fet_width 3 2] + 0.4}]
lappend devs [list XMN2B 2 2 8 $x $st [repeat 8 VBN] {}]
set x [expr {$x + [fet_width 8 2] + 0.4}]
lappend devs [list XD1R 2 2 1 $x {VSS VSS} {VSS} {0 1}]
set xend [expr {$x + [fet_width 1 2]}]
row N1 n 1.0 1 $x0 $xend {{RS} {VBP} {IBCP}} $devs

# ---- N2 ------------------------------------------------------------------------------------------

# start-up and enable devices
set x $x0
set devs [list [list XMSULK 1 1 2 $x {VBP VSS S} {S VBN} {}]]
set x [expr {$x + [fet_width 2 1] + 1.5}]
lappend devs [list XMRS 0.5 10 1 $x {S VSS} {ENB} {}]
set x [expr {$x + [fet_width 1 10] + 1.5}]
lappend devs [list XOFF2 0.5 0.5 1 $x {VBN VSS} {ENB} {}]
row N2 n [next_row N1 n] 1 $x0 $xend {{VBP} {S} {VBN}} $devs

# ---- P -------------------------------------------------------------------------------------------

# PMOS mirror and MOFF1
set x $x0
set devs [list [list XDPL 2 4 1 $x {VDD VDD} {VDD} {0 1}]]
set x [expr {$x + [fet_width 1 4] + 0.4}]
lappend devs [list XMP 2 4 8 $x {IBCN VDD VBN VDD VBP VDD IBOTA VDD IBRMP} [repeat 8 VBP] {4}]
set x [expr {$x + [fet_width 8 4] + 0.4}]
lappend devs [list XDPR 2 4 1 $x {VDD VDD} {VDD} {0 1}]
set x [expr {$x + [fet_width 1 4] + 1.5}]
lappend devs [list XOFF1 0.5 0.5 1 $x {VBP VDD} {EN} {}]
set xp [expr {$x + [fet_width 1 0.5]}]
set xend [expr {max($xend, $xp)}]
row P p [expr {[next_row N2 p 2] + 3.0}] 1 $x0 $xend {{IBCN} {VBN} {VBP} {IBOTA} {IBRMP}} $devs
shape nwell [expr {$x0 - 1.0}] [expr {[dict get $rows(P) y0] - 1.2}] \
            [expr {$xend + 1.0}] [expr {[dict get $rows(P) yt] + 1.2}]

# ---- Channel -------------------------------------------------------------------------------------

set k 0
foreach n {VSS VDD RS VBN VBP S IBCP IBCN IBOTA IBRMP ENB EN} {
    set XV($n) [expr {$xend + 2.0 + 0.8*$k}]
    incr k
}
set xch [expr {$xend + 2.0 + 0.8*($k - 1)}]
foreach n {RS VBP IBCP} { bus N1 $n $XV($n) }
foreach k {1 2 3} { gate_line N1 $k 0 $XV(VBN) }
foreach n {VBP S VBN} { bus N2 $n $XV($n) }
gate_line N2 2 0 $XV(ENB)
gate_line N2 3 0 $XV(ENB)
gate_line N2 0 1 $XV(S)
gate_line N2 1 2 $XV(VBN)
foreach n {IBCN VBN VBP IBOTA IBRMP} { bus P $n $XV($n) }
gate_line P 1 0 $XV(VBP)
gate_line P 3 1 $XV(EN)
foreach r {N1 N2} { rail $r $XV(VSS) }
rail P $XV(VDD)
set ytop [expr {[dict get $rows(P) yt] + 3.0}]

# ---- CK ------------------------------------------------------------------------------------------

# EN and S tabs to the channel
set xc [expr {$xch + 2.0 + 3.0 + 4.1}]
set yc [expr {$ytop - 6.0}]
set c [magic::gencell_makecell sg13g2::cap_cmim w 7 l 7 doports 0]
box values [on_grid $xc]um [on_grid $yc]um [on_grid $xc]um [on_grid $yc]um
getcell $c child 0 0
identify XCK
set yen [expr {$yc + 2.2}] ; set ys [expr {$yc - 2.2}]
set xv5 [expr {$xc - 5.6}] ; set xv4 [expr {$xc - 6.8}]
shape m6 [expr {$xc - 3.3}] [expr {$yen - 0.85}] [expr {$xv5 - 0.85}] [expr {$yen + 0.85}]
V5 $xv5 $yen
shape m5 [expr {$xv5 - 0.35}] [expr {$yen - 0.2}] [expr {$xv4 - 0.2}] [expr {$yen + 0.2}]
shape m5 [expr {$xc - 4.1}] [expr {$ys - 0.5}] [expr {$xv4 - 0.2}] [expr {$ys + 0.5}]
foreach {n y} [list EN $yen S $ys] {
    V via4 $xv4 $y 0.2
    shape m4 [expr {$XV($n) - 0.2}] [expr {$y - 0.25}] [expr {$xv4 + 0.2}] [expr {$y + 0.25}]
    add_via 3 $XV($n) $y
    vertical_point $n $XV($n) $y
}

# ---- R1 ------------------------------------------------------------------------------------------

# segments in series, both ends down
# Draw straight segments, because the generator's snake leaves 0.13 um between the body and the
# last head, with salicide block over that head's contact.
set hx [expr {($RNX - 1)*0.98/2.0 + 0.25}]
set hy [expr {$RLF/2.0 + 0.43}]
set yh [expr {$RLF/2.0 + 0.24}]
set xr [expr {$xc + 4.1 + 2.0 + $hx + 0.18}]
set yr [expr {-1.0 + $yh}]

# Make the resistor with the box at the origin, because the generator draws where the box stands.
box values 0 0 0 0
set c [magic::gencell_makecell sg13g2::rppd w 0.5 l $RLF nx $RNX guard 0 bar 0 vias 0 doports 0]

# Give the resistor's own cell EXTBlock as a mask hint over its poly grown by 0.18 um, because
# Magic writes rppd without EXTBlock (GDS 111/0) and its GDS input finds the resistor only where
# EXTBlock is in the same cell.
load $c
set u [units]
units microns
property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
    [expr {-$hx - 0.18}] [expr {-$hy - 0.18}] [expr {$hx + 0.18}] [expr {$hy + 0.18}]]
units {*}$u
load pavsc_ibias
box values [on_grid $xr]um [on_grid $yr]um [on_grid $xr]um [on_grid $yr]um
getcell $c child 0 0
identify XR1

# Metal1 straps between neighbouring heads, top and bottom in turn
set xt [expr {($RNX - 1)*0.98/2.0}]
for {set i 0} {$i < $RNX - 1} {incr i} {
    set xa [expr {$xr - $xt + 0.98*$i}]
    set yy [expr {$yr + ($i % 2 ? -$yh : $yh)}]
    shape m1 [expr {$xa - 0.23}] [expr {$yy - 0.145}] \
             [expr {$xa + 0.98 + 0.23}] [expr {$yy + 0.145}]
}

# ends to RS and VSS on Metal2, VSS down 1 um first
set yt -1.0
V via1 [expr {$xr - $xt}] $yt
V via1 [expr {$xr + $xt}] $yt
shape m2 [expr {$XV(RS) - 0.2}] [expr {$yt - 0.2}] [expr {$xr - $xt + 0.18}] [expr {$yt + 0.2}]
shape m2 [expr {$xr + $xt - 0.18}] [expr {$yt - 1.2}] [expr {$xr + $xt + 0.18}] [expr {$yt + 0.185}]
shape m2 [expr {$XV(VSS) - 0.2}] [expr {$yt - 1.2}] [expr {$xr + $xt + 0.18}] [expr {$yt - 0.8}]
add_via 2 $XV(RS) $yt
vertical_point RS $XV(RS) $yt
add_via 2 $XV(VSS) [expr {$yt - 1.0}]
vertical_point VSS $XV(VSS) [expr {$yt - 1.0}]

# ---- Ports ---------------------------------------------------------------------------------------

# at the top edge, in the schematic's order
foreach n {VDD VSS EN ENB IBOTA IBCN IBCP IBRMP} { vertical_point $n $XV($n) $ytop }
draw_verticals
paint_vias
foreach n {VDD VSS EN ENB IBOTA IBCN IBCP IBRMP} { pin $n m3 $XV($n) $ytop }

select top cell
gds write build/layout/pavsc_ibias.gds
quit -noprompt
