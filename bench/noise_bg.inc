* ==================================================================================================
* bench/noise_bg.inc
* Bandgap and buffer driving C_S = 8 pF, for .noise
* ==================================================================================================
VEN  en  0 {vdd}
VENB enb 0 0
* dummy input that .noise needs
VNI  nin 0   DC       0 AC 1
RNI  nin 0   1k
XBG  vdd 0   en       enb vbg ibp pavsc_bandgap
XBUF vdd 0   en       vbg vb ibp pavsc_buffer
XS1N vb  en  bp       0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XS1P vb  enb bp       vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XCS  bp  0   cap_cmim w=73u l=73u m=1
* Feed 10 nA into SU to remove the zero-current operating point. Running, MSN holds SU near 0 V
* with the core sense's current, so nothing else moves.
IHELP vdd xbg.su DC 10n
* Start the operating point at the running bandgap, because beside the zero-current solution
* ngspice's homotopies fail at some corners from zero.
.nodeset v(vbg)=1.205 v(xbg.base)=1.043 v(xbg.qb)=1.043 v(xbg.c1)=1.19 v(xbg.c2)=1.19
+ v(xbg.cs)=1.31 v(xbg.d1)=2.05 v(xbg.e2)=0.47 v(xbg.ec)=0.39 v(xbg.gs)={vdd-0.75} v(xbg.k)=0.7
+ v(xbg.su)=0 v(xbg.vcg)=2.12 v(ibp)={vdd-1.2}
+ v(xbuf.xa)=0.9 v(xbuf.t)=1.95 v(vb)=1.205 v(bp)=1.205
