* Running state of tavref_analog (instance xana), the seed of Newton's operating point.
* Newton from zero fails on this macro, and so do gmin and source stepping; failed source
* stepping leaves 1 pS from every node to ground in ngspice's matrix for the rest of the run
* (V_REF 0.08 mV low). A deck that includes this first finds the state by a transient op with
* Newton and stepping off (optran 0 0 0), which reaches what a wake reaches at any corner, then
* sets these parameters to that state (alterparam, then reset), so every later op and the op of
* every ac analysis converges by Newton from it. A seed far from the state is worse
* than none: after a failed Newton from seeds 40 mV off (the ss_cold seeds at fs_cold) ngspice's
* transient op failed, or the ac analysis's own op settled on the seeds and the PSRR read 17 dB
* high. The values below are the state at tt (a 300 us transient op of the psrr deck, commit
* 8542b98); the tree's well rail VDDT starts at VDDA, not at 0 V with every tap's junction into
* it forward-biased.
* The ripple reduction loop's nodes close a second DC loop through the integrator's output INT,
* with a gain near 120 dB. Left at 0 V, they took Newton to NaN, and the transient op after it
* started from that failed iterate and stopped on a step too small. Their values are the tt state
* of the psrr deck's transient op, CHOP low; INT and VI rest within a few mV of X3. The chopper
* phase logic's NOR pairs (N1, N2 and R1, R2) latch on each other; from 0 V they failed Newton
* in the buf_pm deck at ss_cold. Their seeds hold phase 1.
.param ns_g=0.6935
.nodeset v(xana.G)={ns_g}
.param ns_vc=0.6092
.nodeset v(xana.VC)={ns_vc}
.param ns_ng=0.8283
.nodeset v(xana.NG)={ns_ng}
.param ns_d1=1.5951
.nodeset v(xana.D1)={ns_d1}
.param ns_d2=1.5165
.nodeset v(xana.D2)={ns_d2}
.param ns_ib=1.0933
.nodeset v(xana.IB)={ns_ib}
.param ns_cr=1.7635
.nodeset v(xana.CR)={ns_cr}
.param ns_ready=1.8000
.nodeset v(xana.READY)={ns_ready}
.param ns_n2=1.0130
.nodeset v(xana.xbias.N2)={ns_n2}
.param ns_x1=0.3676
.nodeset v(xana.xbias.X1)={ns_x1}
.param ns_x2=0.3689
.nodeset v(xana.xbias.X2)={ns_x2}
.param ns_s1=0.1768
.nodeset v(xana.xbias.S1)={ns_s1}
.param ns_s2n=0.1768
.nodeset v(xana.xbias.S2N)={ns_s2n}
.param ns_p3=1.5967
.nodeset v(xana.xbias.P3)={ns_p3}
.param ns_p4=1.5943
.nodeset v(xana.xbias.P4)={ns_p4}
.param ns_p5=1.5961
.nodeset v(xana.xbias.P5)={ns_p5}
.param ns_cs=1.7670
.nodeset v(xana.xbias.CS)={ns_cs}
.param ns_nb=0.6943
.nodeset v(xana.xbuf.NB)={ns_nb}
.param ns_vbp=0.4750
.nodeset v(xana.xbuf.VBP)={ns_vbp}
.param ns_vcp=0.2839
.nodeset v(xana.xbuf.VCP)={ns_vcp}
.param ns_out1=0.8778
.nodeset v(xana.xbuf.OUT1)={ns_out1}
.param ns_mirror=0.8818
.nodeset v(xana.xbuf.MIRROR)={ns_mirror}
.param ns_load1=0.4412
.nodeset v(xana.xbuf.LOAD1)={ns_load1}
.param ns_load2=0.4412
.nodeset v(xana.xbuf.LOAD2)={ns_load2}
.param ns_fold1=1.3747
.nodeset v(xana.xbuf.FOLD1)={ns_fold1}
.param ns_fold2=1.3747
.nodeset v(xana.xbuf.FOLD2)={ns_fold2}
.param ns_tail=0.5362
.nodeset v(xana.xbuf.TAIL)={ns_tail}
.param ns_nt=0.6910
.nodeset v(xana.xbuf.NT)={ns_nt}
.param ns_vddt={vdd}
.nodeset v(xana.xtrim.VDDT)={ns_vddt}
.param ns_int=1.0452
.nodeset v(xana.xbuf.INT)={ns_int}
.param ns_vi=1.0421
.nodeset v(xana.xbuf.VI)={ns_vi}
.param ns_x3=1.0454
.nodeset v(xana.xbuf.X3)={ns_x3}
.param ns_d3a=1.0371
.nodeset v(xana.xbuf.D3A)={ns_d3a}
.param ns_d3b=1.0403
.nodeset v(xana.xbuf.D3B)={ns_d3b}
.param ns_l3a=1.0507
.nodeset v(xana.xbuf.L3A)={ns_l3a}
.param ns_l3b=1.0473
.nodeset v(xana.xbuf.L3B)={ns_l3b}
.param ns_t3=0.5493
.nodeset v(xana.xbuf.T3)={ns_t3}
.param ns_t4=0.4300
.nodeset v(xana.xbuf.T4)={ns_t4}
.param ns_nor_n1={vdd}
.nodeset v(xana.xbuf.N1)={ns_nor_n1}
.param ns_nor_n2=0
.nodeset v(xana.xbuf.N2)={ns_nor_n2}
.param ns_nor_r1={vdd}
.nodeset v(xana.xbuf.R1)={ns_nor_r1}
.param ns_nor_r2=0
.nodeset v(xana.xbuf.R2)={ns_nor_r2}
