# ==================================================================================================
# layout/pavsc_ota.tcl
# Folded-cascode OTA with its trim DAC
# ==================================================================================================
source layout/draw.tcl

# The device rows stand in two columns with a channel of Metal3 verticals between them. The left
# column holds the DAC switches, the DAC units, the input pair and the tail, and the right column
# the sinks, cascodes, mirror and bias. OUT leaves on a Metal3 vertical at the right edge.
cellname create pavsc_ota
load pavsc_ota
box values 0 0 0 0
set xm0 1.5

# ---- Left column ---------------------------------------------------------------------------------

# DAC switches MSAk|MSCk and MSCAL
set devs {}
set x $xm0
for {set b 0} {$b < 5} {incr b} {
    lappend devs [list XSW$b 0.5 0.5 2 $x [list FA DK$b FB] [list T${b}B T$b] {}]
    set x [expr {$x + [fet_width 2 0.5] + 1.5}]
}
lappend devs [list XSCAL 0.5 0.5 1 $x {FA DKC} {CAL} {}]
set xdac_end [expr {$xm0 + [fet_width 8 8]}]
set ysw 8.0
row MS n $ysw -1 $xm0 $xdac_end {{DK0 DK1 DK2 DK3 DK4 DKC} {FA} {FB}} $devs

# DAC units, two a strip
# MD4 16, MND 12 (diode), MD3 8, MD2 4, MD1 2, MD0 1
set rows_dac {
    D1 {VSS DK4 VSS DK3 VSS DK3 VSS DK4 VSS} {}    {{DK4} {DK3}}
    D2 {VSS DK4 VSS VBD VSS VBD VSS DK4 VSS} {3 5} {{DK4}}
    D3 {VSS VBD VSS DK4 VSS DK4 VSS VBD VSS} {1 7} {{DK4}}
    D4 {VSS DK4 VSS VBD VSS VBD VSS DK4 VSS} {3 5} {{DK4}}
    D5 {VSS DK2 VSS DK3 VSS DK3 VSS DK2 VSS} {}    {{DK2} {DK3}}
}
set y $ysw
set prev ""
foreach {r st ties buses} $rows_dac {
    if {$prev ne ""} { set y [next_row $prev n] }
    row $r n $y 1 $xm0 $xdac_end $buses [list [list X$r 1 8 8 $xm0 $st [repeat 8 VBD] $ties]]
    set prev $r
}
set xdc [expr {$xm0 + [fet_width 3 8] + 1.5}]
row D6 n [next_row D5 n] 1 $xm0 $xdac_end {{DK1} {DK0 DKC}} [list \
    [list XD6 1   8 3 $xm0 {DK0 VSS DK1 VSS} [repeat 3 VBD] {}] \
    [list XDC 0.8 8 1 $xdc {DKC VSS}         {VBD}          {}]]

# input pair MP1/MP2 interdigitated
set st {} ; set gt {}
for {set i 0} {$i <= 16} {incr i} {
    if {$i % 2} { lappend st TS } elseif {($i/2) % 2} { lappend st FB } else { lappend st FA }
}
for {set i 0} {$i < 16} {incr i} {
    set dr [expr {$i % 2 ? [lindex $st [expr {$i+1}]] : [lindex $st $i]}]
    lappend gt [expr {$dr eq "FA" ? "INP" : "INN"}]
}
set xp [expr {$xm0 + [fet_width 1 2] + 0.4}]
set xd2 [expr {$xp + [fet_width 16 2] + 0.4}]
row PR p [expr {[next_row D6 p] + 3.0}] 1 $xm0 $xdac_end {{FA} {FB} {TS}} [list \
    [list XDUML 6 2 1  $xm0 {VDD VDD} {VDD} {0 1}] \
    [list XP12  6 2 16 $xp  $st       $gt   {}] \
    [list XDUMR 6 2 1  $xd2 {VDD VDD} {VDD} {0 1}]]

# tail MPT in two rows
set st {}
for {set i 0} {$i <= 15} {incr i} { lappend st [expr {$i % 2 ? "TS" : "VDD"}] }
row T1 p [next_row PR p 2] 1 $xm0 $xdac_end {{TS}} \
    [list [list XT1 1 4 15 $xm0 $st [repeat 15 VBP] {}]]
row T2 p [next_row T1 p] 1 $xm0 $xdac_end {{TS}} \
    [list [list XT2 1 4 15 $xm0 $st [repeat 15 VBP] {}]]

# ---- Channel -------------------------------------------------------------------------------------

# Give each column its own half of the channel, so that no bus crosses the other column's pads.
# FA, FB, VBP, VBD, VSS and VDD have a vertical in each half, joined on Metal4.
set xc0 [expr {$xdac_end + 2.0}]
set k 0
foreach n {INP INN TS VBP VBD FA FB VSS VDD} { set XM($n) [expr {$xc0 + 0.8*$k}] ; incr k }
foreach n {VDD VSS FB FA VBD VBP OA MA MB IBN IBCN IBCP EN ENB BOOSTB BOOST} {
    set XR($n) [expr {$xc0 + 0.8*$k}] ; incr k
}
set xr0 [expr {$xc0 + 0.8*($k - 1) + 2.0}]

# left column to the channel
foreach n {FA FB} { bus MS $n $XM($n) }
foreach {r n} {D1 DK4 D1 DK3 D2 DK4 D3 DK4 D4 DK4 D5 DK2 D5 DK3 D6 DK1 D6 DK0 D6 DKC} {
    # one DK vertical over its switch's DK strip
    set sw [expr {$n eq "DKC" ? "XSCAL" : "XSW[string index $n 2]"}]
    bus $r $n [lindex [dict get [dict get $rows(MS) strips] $sw] 1]
}
foreach n {DK0 DK1 DK2 DK3 DK4 DKC} {
    set sw [expr {$n eq "DKC" ? "XSCAL" : "XSW[string index $n 2]"}]
    bus MS $n [lindex [dict get [dict get $rows(MS) strips] $sw] 1]
}
foreach r {D1 D2 D3 D4 D5} { gate_line $r 0 0 $XM(VBD) }
gate_line D6 0 0 $XM(VBD)
gate_line D6 1 0 $XM(VBD)
foreach n {FA FB TS} { bus PR $n $XM($n) }

# pair gates, INP at level 1 and INN at level 2
set gi 0
foreach g [dict get $rows(PR) gates] {
    set net [lindex $g 0]
    if {$net eq "INP"} {
        gate_line PR $gi 1 $XM(INP)
    } elseif {$net eq "INN"} {
        gate_line PR $gi 2 $XM(INN)
    }
    incr gi
}
foreach r {T1 T2} { bus $r TS $XM(TS) ; gate_line $r 0 0 $XM(VBP) }
foreach r {MS D1 D2 D3 D4 D5 D6} { rail $r $XM(VSS) }
foreach r {PR T1 T2} { rail $r $XM(VDD) }
shape nwell [expr {$xm0 - 1.0}] [expr {[dict get $rows(PR) y0] - 1.2}] \
            [expr {$xdac_end + 1.0}] [expr {[dict get $rows(T2) yt] + 1.2}]

# switch gates down to the bottom edge
set ybot 0.5
foreach g [dict get $rows(MS) gates] {
    lassign $g net bx1 bx2 yt
    set xg [expr {($bx1 + $bx2)/2.0}]
    set yv [expr {$yt - 0.54 - 0.3}]
    shape m1 [expr {$xg-0.15}] [expr {$yt-0.34}] [expr {$xg+0.15}] [expr {$yv-0.16}]
    add_via 1 $xg $yv
    shape m2 [expr {$xg-0.15}] $ybot [expr {$xg+0.15}] $yv
    set PORTXY($net) [list $xg [expr {$ybot + 0.2}]]
}

# ---- Right column --------------------------------------------------------------------------------

# sinks MN3/MN4 interdigitated
set st {}
set pat {FA FB FB FA FA FB FB FA}
for {set i 0} {$i <= 16} {incr i} {
    lappend st [expr {$i % 2 ? [lindex $pat [expr {$i/2}]] : "VSS"}]
}
set xr_end [expr {$xr0 + 2*[fet_width 8 4] + 1.5}]
set y 1.0
set prev ""
foreach r {S1 S2 S3 S4} {
    if {$prev ne ""} { set y [next_row $prev n] }
    row $r n $y 1 $xr0 $xr_end {{FA} {FB}} [list [list X$r 1 4 16 $xr0 $st [repeat 16 IBN] {}]]
    set prev $r
}

# NMOS cascodes MN5 and MN6
set s5 {} ; set s6 {}
for {set i 0} {$i <= 8} {incr i} {
    lappend s5 [expr {$i % 2 ? "OA" : "FA"}] ; lappend s6 [expr {$i % 2 ? "OUT" : "FB"}]
}
set xn6 [expr {$xr0 + [fet_width 8 4] + 1.5}]
row RC n [next_row S4 n] 1 $xr0 $xr_end {{OA OUT} {FA} {FB}} [list \
    [list XN5 4 4 8 $xr0 $s5 [repeat 8 IBCN] {}] \
    [list XN6 4 4 8 $xn6 $s6 [repeat 8 IBCN] {}]]

# PMOS cascodes MP9 and MP10
set s9 {} ; set s10 {}
for {set i 0} {$i <= 8} {incr i} {
    lappend s9 [expr {$i % 2 ? "OA" : "MA"}] ; lappend s10 [expr {$i % 2 ? "OUT" : "MB"}]
}
set xp10 [expr {$xr0 + [fet_width 8 2] + 1.5}]
row RP1 p [expr {[next_row RC p] + 3.0}] 1 $xr0 $xr_end {{OA OUT} {MA} {MB}} [list \
    [list XP9  4 2 8 $xr0  $s9  [repeat 8 IBCP] {}] \
    [list XP10 4 2 8 $xp10 $s10 [repeat 8 IBCP] {}]]

# MOFF3 and mirror MP7/MP8
set xp78 [expr {$xr0 + [fet_width 1 0.5] + 1.5}]
row RP2 p [next_row RP1 p] 1 $xr0 $xr_end {{OA} {MA} {MB}} [list \
    [list XOF3 0.5 0.5 1 $xr0  {VDD OA}                            {EN}           {}] \
    [list XP78 4   2   8 $xp78 {VDD MA VDD MB VDD MB VDD MA VDD} [repeat 8 OA] {}]]

# PMOS bias row
set xp1 [expr {$xr0 + [fet_width 1 10] + 1.5}]
set xp2 [expr {$xp1 + [fet_width 2 0.5] + 1.5}]
set xe [expr {$xp2 + [fet_width 3 4] + 1.0}]
row LP p [next_row RP2 p 1] 1 $xr0 $xe {{IBCP} {VBP} {VBD}} [list \
    [list XCP   0.5 10  1 $xr0 {IBCP VDD}         {IBCP}         {0}] \
    [list XOF52 0.5 0.5 2 $xp1 {IBCP VDD VBP}     {EN EN}        {}] \
    [list XPBDR 1   4   3 $xp2 {VBD VDD VBP VDD} [repeat 3 VBP] {2}]]

# MCN, MOFF4|MOFF1 and MOFF6
set xm1 [expr {$xr0 + [fet_width 1 20] + 1.5}]
set xm2 [expr {$xm1 + [fet_width 2 0.5] + 1.5}]
set xe [expr {$xm2 + [fet_width 1 0.5] + 1.0}]
row LN2 n [expr {[next_row LP n] + 3.0}] 1 $xr0 $xe {{IBCN} {IBN} {VBD}} [list \
    [list XCN   0.5 20  1 $xr0 {IBCN VSS}     {IBCN}    {0}] \
    [list XOF41 0.5 0.5 2 $xm1 {IBCN VSS IBN} {ENB ENB} {}] \
    [list XOF6  0.5 0.5 1 $xm2 {VSS VBD}      {ENB}     {}]]

# MB0|MNF|MB1 and MSB
set xsb [expr {$xr0 + [fet_width 6 4] + 1.5}]
set xe [expr {$xsb + [fet_width 1 0.5] + 1.0}]
row LN1 n [next_row LN2 n] 1 $xr0 $xe {{IBN} {VBP} {DB1}} [list \
    [list XB0B1NF 1 4   6 $xr0 {IBN VSS VBP VSS DB1 VSS DB1} [repeat 6 IBN] {0}] \
    [list XSB     1 0.5 1 $xsb {DB1 IBN}                      {BOOSTB}       {}]]

# right column to the channel
set XOUT [expr {$xr_end + 2.0}]
foreach r {S1 S2 S3 S4} { bus $r FA $XR(FA) ; bus $r FB $XR(FB) ; gate_line $r 0 0 $XR(IBN) }
foreach n {FA FB OA} { bus RC $n $XR($n) }
bus RC OUT $XOUT
gate_line RC 0 0 $XR(IBCN)
gate_line RC 1 0 $XR(IBCN)
foreach n {OA MA MB} { bus RP1 $n $XR($n) }
bus RP1 OUT $XOUT
gate_line RP1 0 0 $XR(IBCP)
gate_line RP1 1 0 $XR(IBCP)
foreach n {OA MA MB} { bus RP2 $n $XR($n) }
gate_line RP2 0 0 $XR(EN)
gate_line RP2 1 1 $XR(OA)
foreach n {IBCP VBP VBD} { bus LP $n $XR($n) }
gate_line LP 1 0 $XR(EN)
foreach n {IBCN IBN VBD} { bus LN2 $n $XR($n) }
gate_line LN2 1 0 $XR(ENB)
gate_line LN2 2 0 $XR(ENB)
foreach n {IBN VBP} { bus LN1 $n $XR($n) }
gate_line LN1 1 0 $XR(BOOSTB)
foreach r {S1 S2 S3 S4 RC LN2 LN1} { rail $r $XR(VSS) }
foreach r {RP1 RP2 LP} { rail $r $XR(VDD) }
shape nwell [expr {$xr0 - 1.0}] [expr {[dict get $rows(RP1) y0] - 1.2}] \
            [expr {$xr_end + 1.0}] [expr {[dict get $rows(LP) yt] + 1.2}]

# ---- Trunks and edges ----------------------------------------------------------------------------

set ytop 0.0
foreach r [array names rows] { set ytop [expr {max($ytop, [dict get $rows($r) yt])}] }
set ytop [expr {$ytop + 2.0}]
trunk VSS -1.0  [list $XM(VSS) $XR(VSS)]
trunk VDD $ytop [list $XM(VDD) $XR(VDD)]
set y1 [expr {[dict get $rows(D6) yt] + 1.0}]
trunk FA  $y1                [list $XM(FA)  $XR(FA)]
trunk FB  [expr {$y1 + 1.0}] [list $XM(FB)  $XR(FB)]
trunk VBD [expr {$y1 + 2.0}] [list $XM(VBD) $XR(VBD)]
trunk VBP [expr {$y1 + 3.0}] [list $XM(VBP) $XR(VBP)]

# inputs, bias and controls at the top edge, OUT at the right
set yport [expr {$ytop + 1.0}]
foreach n {INP INN} { vertical_point $n $XM($n) $yport }
foreach n {IBN IBCN IBCP EN ENB BOOSTB} { vertical_point $n $XR($n) $yport }
vertical_point BOOST $XR(BOOST) [expr {$yport - 2.0}]
vertical_point BOOST $XR(BOOST) $yport
vertical_point OUT $XOUT 0.5

draw_verticals
paint_vias

# ---- Ports ---------------------------------------------------------------------------------------

# in the schematic's order
pin VDD m4 [expr {($XM(VDD) + $XR(VDD))/2.0}] $ytop
pin VSS m4 [expr {($XM(VSS) + $XR(VSS))/2.0}] -1.0
foreach n {EN ENB BOOST BOOSTB} { pin $n m3 $XR($n) $yport }
pin INP m3 $XM(INP) $yport
pin INN m3 $XM(INN) $yport
pin OUT m3 $XOUT 0.5
for {set b 0} {$b < 5} {incr b} {
    pin T$b m2 {*}$PORTXY(T$b)
    pin T${b}B m2 {*}$PORTXY(T${b}B)
}
pin CAL m2 {*}$PORTXY(CAL)
foreach n {IBN IBCN IBCP} { pin $n m3 $XR($n) $yport }

select top cell
gds write build/layout/pavsc_ota.gds
quit -noprompt
