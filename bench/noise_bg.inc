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
.include $ROOT/bench/bg_op.inc
* the buffer's nodes, running
.nodeset v(xbuf.xa)=0.9 v(xbuf.t)=1.95 v(vb)=1.205 v(bp)=1.205
