# ==================================================================================================
# layout/pavsc_rampsink.tcl
# Ramp sink mirror and its switches
# ==================================================================================================
source layout/draw.tcl

# The two mirror rows and their channel are followed by the switch row and its own channel.
# Metal4 trunks join the two channels, and the ports stand at the top edge.
cellname create pavsc_rampsink
load pavsc_rampsink
box values 0 0 0 0
set x0 1.5

# ---- Mirror rows ---------------------------------------------------------------------------------

# A below B, a dummy at each end
# drain strips of MR0 (IBR), MR1 (DR) and MKk (NKk)
set xm [expr {$x0 + [fet_width 1 4] + 0.4}]
set xd2 [expr {$xm + [fet_width 14 4] + 0.4}]
set xend [expr {$xd2 + [fet_width 1 4]}]
set rows_mirror {
    A {NK0 DR  NK4 NK0 IBR DR NK3 NK4} {{NK0} {DR}  {NK4} {NK3}}
    B {NK1 NK3 NK4 NK4 NK2 DR NK0 NK4} {{NK1} {NK3} {NK4} {NK2} {DR} {NK0}}
}
set y 1.0
foreach {r drains buses} $rows_mirror {
    set st {}
    foreach d $drains { lappend st $d VSS }
    set st [lrange $st 0 end-1]
    set ties {}
    set i [lsearch $st IBR]
    if {$i >= 0} { lappend ties $i }
    row $r n $y 1 $x0 $xend $buses [list \
        [list XD${r}L 2 4 1  $x0  {VSS VSS} {VSS}          {0 1}] \
        [list XM$r    2 4 14 $xm  $st       [repeat 14 IBR] $ties] \
        [list XD${r}R 2 4 1  $xd2 {VSS VSS} {VSS}          {0 1}]]
    set y [next_row $r n]
}

# ---- Channels and switches -----------------------------------------------------------------------

# channel 1, a vertical a net
set k 0
foreach n {VSS IBR DR NK0 NK1 NK2 NK3 NK4} {
    set XV($n) [expr {$xend + 2.0 + 0.8*$k}]
    incr k
}

# SLOW and RAMP switches
set xs [expr {$xend + 2.0 + 0.8*($k - 1) + 2.0}]
set x $xs
set devs [list [list XMSSB 0.5 0.5 1 $x {VSS DR} {SLOWB} {}]]
set x [expr {$x + [fet_width 1 0.5] + 1.5}]
lappend devs [list XMSS 1 0.5 1 $x {DR IBR} {SLOW} {}]
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$x + [fet_width 1 0.5] + 1.5}]
    lappend devs [list XMS$k 1 0.5 1 $x [list NK$k BP$k] {RAMP} {}]
}
set xe [expr {$x + [fet_width 1 0.5]}]
row SW n 1.0 1 $xs $xe \
    {{BP0} {BP1} {BP2} {BP3} {BP4} {NK0} {NK1} {NK2} {NK3} {NK4} {IBR} {DR}} $devs

# channel 2
# The switch row's buses would cross the mirror rows' buses in channel 1, so they get their own.
set k 0
foreach n {IBR DR NK0 NK1 NK2 NK3 NK4 BP0 BP1 BP2 BP3 BP4 SLOWB SLOW RAMP RAMPB} {
    set XW($n) [expr {$xe + 2.0 + 0.8*$k}]
    incr k
}

# rows to the channels
foreach n {NK0 DR NK4 NK3} { bus A $n $XV($n) }
foreach n {NK1 NK3 NK4 NK2 DR NK0} { bus B $n $XV($n) }
foreach r {A B} { gate_line $r 1 0 $XV(IBR) }
foreach n {BP0 BP1 BP2 BP3 BP4 NK0 NK1 NK2 NK3 NK4 IBR DR} { bus SW $n $XW($n) }
gate_line SW 0 2 $XW(SLOWB)
gate_line SW 1 1 $XW(SLOW)
for {set k 2} {$k < 7} {incr k} { gate_line SW $k 0 $XW(RAMP) }

# rails, the switch row's on Metal1 under channel 1
foreach r {A B SW} { rail $r $XV(VSS) }

# trunks between the channels
set y 2.0
foreach n {IBR DR NK0 NK1 NK2 NK3 NK4} {
    trunk $n $y [list $XV($n) $XW($n)]
    set y [expr {$y + 1.0}]
}

# ---- Ports ---------------------------------------------------------------------------------------

# at the top edge, RAMPB on a piece of its own because no device uses it
set ytop [expr {[dict get $rows(B) yt] + 2.0}]
foreach n {BP0 BP1 BP2 BP3 BP4 RAMP SLOW SLOWB} { vertical_point $n $XW($n) $ytop }
foreach n {VSS IBR} { vertical_point $n $XV($n) $ytop }
vertical_point RAMPB $XW(RAMPB) [expr {$ytop - 1.0}]
vertical_point RAMPB $XW(RAMPB) $ytop
draw_verticals
paint_vias
foreach n {BP0 BP1 BP2 BP3 BP4 RAMP RAMPB SLOW SLOWB} { pin $n m3 $XW($n) $ytop }
foreach n {VSS IBR} { pin $n m3 $XV($n) $ytop }

select top cell
gds write build/layout/pavsc_rampsink.gds
quit -noprompt
