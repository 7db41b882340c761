tavref brownout: V_REF after VDDA dips to {dip_v} V for {dip_us} us and returns, EN high, 5 pF load
.include cells/tavref_analog.spice

* SOLVER
* ngspice's default solver: with KLU this deck's transient op ran for over 10 minutes at ff_hot
* without an end, its steps collapsing some 14 us in, where the buffer's fast-settle release
* nodes move; with the default solver it ends in 10 s, and in four of the dips (ff_hot and
* ss_cold) every figure agrees to five digits with runs on KLU at 0.1 us steps.

* SUPPLY AND PINS
* VDDA leaves the corner's level at 3 us with 0.5 us edges; EN and the code stay on VDDD.
vdda VDDA 0 pwl(0 {vdd} 3u {vdd} 3.5u {dip_v} {3.5u+dip_us*1u} {dip_v} {4u+dip_us*1u} {vdd})
ven en_drv 0 {vddd}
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
.csparam tend={4u+dip_us*1u+15u}
xana VDDA 0 EN CHOP FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
rtest VTEST 0 10meg

* OPERATING POINT
* The run starts enabled at the corner's supply, in the running state, from a transient op with
* Newton and stepping off (optran below): Newton from zero fails here, and failed source stepping
* leaves 1 pS from every node to ground in ngspice's matrix for the whole transient. At the
* default reltol the start sat 0.24 mV off its settled value (ss_cold); at 1e-4 within 1 uV.
.option reltol=1e-4

.control
set num_threads=1
optran 0 0 0 1u 100u 0
save v(VREF) v(VDDA) v(xana.xcore.S2)
+ v(xana.G) v(xana.D1) v(xana.D2) v(xana.NG) v(xana.VC) v(xana.T15) v(xana.VPTAT) v(xana.IB)
+ v(xana.CR) v(xana.VD) v(xana.T0) v(xana.T1) v(xana.T2) v(xana.T3) v(xana.T4) v(xana.T5)
+ v(xana.T6) v(xana.T7) v(xana.T8) v(xana.T9) v(xana.T10) v(xana.T11) v(xana.T12) v(xana.T13)
+ v(xana.T14) v(xana.xbias.N2) v(xana.xbias.X1) v(xana.xbias.X2) v(xana.xbias.P3) v(xana.xbias.P4)
+ v(xana.xbias.P5) v(xana.xbias.CS) v(xana.xbias.rx1) v(xana.xbias.rx2) v(xana.xbias.rx3)
+ v(xana.xbias.rx4) v(xana.xbias.rx5) v(xana.xbias.S1)
+ v(xana.xbias.S2N) v(xana.xbias.s1m) v(xana.xbias.s2m)
tran 5n $&tend
let ir = v(VDDA) - v(xana.xcore.S2)
wrdata brownout.txt v(VREF) v(VDDA) ir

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
.endc
.end
