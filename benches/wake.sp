tavref wake: V_REF after EN rises from power-down, and again after 1 us off, VDDA steady, 5 pF load
.include cells/tavref_analog.spice

* SOLVER
* KLU gives the figures of ngspice's default solver within its tolerance; at tt it ran the top,
* supply, tmux and brownout decks 45, 15, 15 and 18% faster.
.option klu

* SUPPLY AND PINS
vdda VDDA 0 {vdd}
* EN rises at 2 us, falls at 22 us and rises again at 23 us. The pair's and the copies' drains
* float in power-down, so the wake depends on how long EN was low: in scratch runs at tt, before
* the mirror drains X1 and X2 were switched to VSS, it took 3.9 us after 200 us off and 5.47 us
* after 1 us off, the slowest of the off times tried (0.5 to 200 us).
ven en_drv 0 pwl(0 0 2u 0 2.0002u {vddd} 22u {vddd} 22.0002u 0 23u 0 23.0002u {vddd})
ren en_drv EN 1k
vfs fs_drv 0 0
rfs fs_drv FSTART 1k
vchop chop_drv 0 0
rchop chop_drv CHOP 1k
vc0 c0_drv 0 0
rc0 c0_drv C0 1k
vc1 c1_drv 0 0
rc1 c1_drv C1 1k
vc2 c2_drv 0 0
rc2 c2_drv C2 1k
vc3 c3_drv 0 {vddd}
rc3 c3_drv C3 1k
vsd sd_drv 0 0
rsd sd_drv SVD 1k
vsp sp_drv 0 0
rsp sp_drv SPTAT 1k
vsr sr_drv 0 0
rsr sr_drv SVREF 1k

* MACRO AND LOADS
xana VDDA 0 EN CHOP FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
rtest VTEST 0 10meg

* MS SENSE UNIT
* A twin of the start-up's source unit KS into a 0 V source gives its R at this corner and
* temperature; MS's current is V(KS) over it. The twin draws its own mismatch, a few percent.
vks KD 0 1m
xks KD KT 0 sky130_fd_pr__res_high_po w=0.69 l=1
vkt KT 0 0

.control
set num_threads=1
save v(VREF) v(EN) v(xana.VD) v(VDDA) v(xana.xcore.S2) v(xana.xstart.KS) v(KD) vkt#branch
+ v(xana.G) v(xana.D1) v(xana.D2) v(xana.NG) v(xana.VC) v(xana.T15) v(xana.VPTAT) v(xana.IB)
+ v(xana.CR) v(xana.VD) v(xana.T0) v(xana.T1) v(xana.T2) v(xana.T3) v(xana.T4) v(xana.T5)
+ v(xana.T6) v(xana.T7) v(xana.T8) v(xana.T9) v(xana.T10) v(xana.T11) v(xana.T12) v(xana.T13)
+ v(xana.T14) v(xana.xbias.N2) v(xana.xbias.X1) v(xana.xbias.X2) v(xana.xbias.P3) v(xana.xbias.P4)
+ v(xana.xbias.P5) v(xana.xbias.CS) v(xana.xbias.rx1) v(xana.xbias.rx2) v(xana.xbias.rx3)
+ v(xana.xbias.rx4) v(xana.xbias.rx5) v(xana.xbias.S1)
+ v(xana.xbias.S2N) v(xana.xbias.s1m) v(xana.xbias.s2m)
tran 5n 41u
let ir = v(VDDA) - v(xana.xcore.S2)
let rks = v(KD) / abs(i(vkt))
let ims = v(xana.xstart.KS) / rks
wrdata wake.txt v(VREF) v(EN) ir

* NODE FLOOR
* Every node of the bias block and every signal port of the core; the post-script prints the
* lowest (node_min_v) and names it.
set wr_vecnames
set wr_singlescale
wrdata nodes.txt v(xana.G) v(xana.D1) v(xana.D2) v(xana.NG) v(xana.VC) v(xana.T15) v(xana.VPTAT)
+ v(xana.IB) v(xana.CR) v(xana.VD) v(xana.T0) v(xana.T1) v(xana.T2) v(xana.T3) v(xana.T4)
+ v(xana.T5) v(xana.T6) v(xana.T7) v(xana.T8) v(xana.T9) v(xana.T10) v(xana.T11) v(xana.T12)
+ v(xana.T13) v(xana.T14) v(xana.xbias.N2) v(xana.xbias.X1) v(xana.xbias.X2) v(xana.xbias.P3)
+ v(xana.xbias.P4) v(xana.xbias.P5) v(xana.xbias.CS) v(xana.xbias.rx1) v(xana.xbias.rx2)
+ v(xana.xbias.rx3) v(xana.xbias.rx4) v(xana.xbias.rx5)
+ v(xana.xbias.S1) v(xana.xbias.S2N) v(xana.xbias.s1m) v(xana.xbias.s2m)
unset wr_vecnames
unset wr_singlescale

* START-UP FIGURES
* MS's current once settled, and the lowest VD over the whole run (the kick once pulled it
* below VSS through the cascodes' gates). V(KS) is averaged with its sign over the last
* microsecond: KS settles far faster than a time step, and the trapezoidal rule rings on it,
* tens of uV up and down on alternate steps.
meas tran ms_a avg ims from=40u to=41u
let ms_na = abs(ms_a) * 1e9
echo "ms_na = $&ms_na"
meas tran vd_low min v(xana.VD) from=0 to=41u
let vd_min_v = vd_low
echo "vd_min_v = $&vd_min_v"
.endc
.end
