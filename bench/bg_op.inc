* ==================================================================================================
* bench/bg_op.inc
* Operating point of the running bandgap XBG
* ==================================================================================================
* Feed 10 nA into SU to remove the zero-current operating point. Running, MSN holds SU near 0 V
* with the core sense's current, so nothing else moves.
IHELP vdd xbg.su DC 10n
* Start the operating point at the running bandgap, because beside the zero-current solution
* ngspice's homotopies fail at some corners from zero.
.nodeset v(vbg)=1.205 v(xbg.base)=1.043 v(xbg.qb)=1.043 v(xbg.c1)=1.19 v(xbg.c2)=1.19
+ v(xbg.cs)=1.31 v(xbg.d1)=2.05 v(xbg.e2)=0.47 v(xbg.ec)=0.39 v(xbg.gs)={vdd-0.75} v(xbg.k)=0.7
+ v(xbg.su)=0 v(xbg.vcg)=2.12 v(ibp)={vdd-1.2}
