# ==================================================================================================
# layout/pavsc_switches.tcl
# Switches of the programmable-gain core
# ==================================================================================================
source layout/draw.tcl

# ---- Devices and gate wires ----------------------------------------------------------------------

# one device from the kit's generator, h mirrors it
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

# hv MOS at its channel centre
# With one gate contact the generator centres the cell on its bounding box, so place the cell
# 0.095 um off the channel centre, away from the contact.
proc NMOS {name x y w l {flip ""}} {
    DEV $name sg13_hv_nmos $x [expr {$y-0.095}] $flip w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 \
        viagate 0 topc 0 botc 1
}
proc PMOS {name x y w l {flip ""}} {
    DEV $name sg13_hv_pmos $x [expr {$y+0.095}] $flip w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 \
        viagate 0 topc 1 botc 0
}

# contact offset from the channel centre (gate_to_diffcont 0.19)
proc SD {l} { expr {$l/2.0 + 0.19} }

# gate wire to the cell's edge, dir -1 down and +1 up
proc GATE {x y w dir y2 port} {
    set yg [expr {$y + $dir*($w/2.0 + 0.22)}]
    set yv [expr {$yg + $dir*0.30}]
    R m1 [expr {$x-0.15}] [expr {min($yg,$yv+$dir*0.15)}] \
         [expr {$x+0.15}] [expr {max($yg,$yv+$dir*0.15)}]
    V via1 $x $yv
    R m2 [expr {$x-0.13}] [expr {min($yv,$y2)}] [expr {$x+0.13}] [expr {max($yv,$y2)}]
    PORT $port m2 $x [expr {$y2 - $dir*0.2}]
}

# vertical Metal2 wire, 0.26 um
proc W2 {x y1 y2} {
    R m2 [expr {$x-0.13}] [expr {min($y1,$y2)}] [expr {$x+0.13}] [expr {max($y1,$y2)}]
}

# ---- Cell ----------------------------------------------------------------------------------------

# Columns 0 to 4 hold s1_k (PMOS above NMOS) and s4_k, then s6 with s5, s3 and s2. The NMOS row,
# a VSS tap and the PMOS row in its NWell stand from the bottom up. Gates leave on Metal2 through
# the bottom and top edges, and the buses run on Metal3.
cellname create pavsc_switches
load pavsc_switches

# rows and edges
set yn    0.0
set yp    4.1
set ybot -2.0
set ytop  8.0
set ybus  2.05

# contact offsets
set d45 [SD 0.45]
set d1  [SD 1.0]

# columns
set xc {2.5 6.0 9.5 13.0 16.5}
set x5 20.0
set x6 24.0
set x7 26.2
set xr 27.4

# substrate tap, NWell and its tap
R hvpsd 0.2  1.33 [expr {$xr-0.2}]  1.77
R hvpsc 0.27 1.40 [expr {$xr-0.27}] 1.70
R nwell 0.5  2.4  25.6              7.62
R hvnsd 1.2  6.0  24.9              7.0
R hvnsc 1.27 6.07 24.83             6.93

# ---- s1 and s4 -----------------------------------------------------------------------------------

# s4 is mirrored, so that the drains on BP_k face each other.
foreach k {0 1 2 3 4} x $xc {
    set x4 [expr {$x-1.5}]
    NMOS xs1n$k $x $yn 1.0 0.45
    PMOS xs1p$k $x $yp 2.0 0.45
    NMOS xs4_$k $x4 $yn 1.0 0.45 h

    # BP_k
    V via1 [expr {$x-$d45}] $yn
    V via1 [expr {$x-$d45}] [expr {$yp-0.7}]
    W2 [expr {$x-$d45}] [expr {$yn-0.15}] [expr {$yp-0.55}]
    R m1 [expr {$x4+$d45}] -0.15 [expr {$x-$d45}] 0.15

    # VB to its bus
    V via1 [expr {$x+$d45}] $yn
    V via1 [expr {$x+$d45}] [expr {$yp-0.7}]
    W2 [expr {$x+$d45}] [expr {$yn-0.15}] [expr {$yp-0.55}]
    V via2 [expr {$x+$d45}] $ybus

    # s4 source to the tap
    R m1 [expr {$x4-$d45-0.13}] 0.0 [expr {$x4-$d45+0.13}] 1.6

    # gates
    GATE $x  $yn 1.0 -1 $ybot S1_$k
    GATE $x4 $yn 1.0 -1 $ybot S4_$k
    GATE $x  $yp 2.0  1 $ytop S1B_$k
}
R m3 [expr {[lindex $xc 0]+$d45-0.15}] [expr {$ybus-0.15}] [expr {[lindex $xc 4]+$d45+0.15}] \
    [expr {$ybus+0.15}]

# ---- s6 and s5 -----------------------------------------------------------------------------------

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

# ---- s3 ------------------------------------------------------------------------------------------

# Keep the VREF wire between the two drains of s3, and nowhere else.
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

# ---- s2 ------------------------------------------------------------------------------------------

# s2 is minimum width, so carry its drain up on Metal1 to a via and a Metal2 stub.
NMOS xs2 $x7 $yn 0.3 0.45
R m1 [expr {$x7-$d45-0.13}] 0.0 [expr {$x7-$d45+0.13}] 0.6
V via1 [expr {$x7-$d45}] 0.4
W2 [expr {$x7-$d45}] 0.25 2.1
R m1 [expr {$x7+$d45-0.13}] 0.0 [expr {$x7+$d45+0.13}] 1.6
GATE $x7 $yn 0.3 -1 $ybot S2

# ---- Ports ---------------------------------------------------------------------------------------

# signal and supply ports
foreach k {0 1 2 3 4} x $xc { PORT BP$k m2 [expr {$x-$d45}] 2.8 }
PORT VB   m3 [expr {[lindex $xc 0]+$d45+1.0}] $ybus
PORT X    m2 [expr {$x7-$d45}] 1.9
PORT OUT  m3 [expr {$x6-1.0}] $ybus
PORT OUTA m2 [expr {$x5-$d45}] 2.8
PORT VREF m2 [expr {$x6-$d1}] 2.8
PORT VDD  m1 13.0 6.5
PORT VSS  m1 13.0 1.55

select top cell
gds write build/layout/pavsc_switches.gds
quit -noprompt
