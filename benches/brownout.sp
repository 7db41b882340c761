tavref brownout: V_REF after VDDA dips to {dip_v} V for {dip_us} us and returns, EN high, 5 pF load
.include cells/tavref_analog.spice

* SUPPLY AND PINS
* VDDA leaves the corner's level at 3 us with 0.5 us edges; EN and the code stay on VDDD.
vdda VDDA 0 pwl(0 {vdd} 3u {vdd} 3.5u {dip_v} {3.5u+dip_us*1u} {dip_v} {4u+dip_us*1u} {vdd})
ven en_drv 0 {vddd}
ren en_drv EN 1k
vfs fs_drv 0 0
rfs fs_drv FSTART 1k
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
xana VDDA 0 EN FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
rtest VTEST 0 10meg

* OPERATING POINT
* The run starts enabled at the corner's supply, in the running state. Newton from zero fails
* there, gmin and source stepping too, and failed source stepping leaves 1 pS from every node to
* ground in ngspice's matrix for the whole transient. These nodesets (the psrr deck's) name the
* running state at tt, ss_cold and ff_hot, picked by the supply, and VDDT at VDDA; elsewhere the
* op falls back to a 100 us transient op with no stepping (optran below).
* At the default reltol Newton stopped with V_REF 0.24 mV off its settled value (ss_cold); at
* 1e-4 it starts within 1 uV.
.option reltol=1e-4
.nodeset v(xana.G)={vdd < 1.75 ? 0.499 : vdd < 1.85 ? 0.693 : 0.871}
.nodeset v(xana.VC)={vdd < 1.75 ? 0.368 : vdd < 1.85 ? 0.524 : 0.670}
.nodeset v(xana.NG)={vdd < 1.75 ? 0.649 : vdd < 1.85 ? 0.610 : 0.583}
.nodeset v(xana.D1)={vdd < 1.75 ? 1.558 : vdd < 1.85 ? 1.616 : 1.679}
.nodeset v(xana.D2)={vdd < 1.75 ? 1.493 : vdd < 1.85 ? 1.532 : 1.579}
.nodeset v(xana.IB)={vdd < 1.75 ? 1.043 : vdd < 1.85 ? 1.094 : 1.142}
.nodeset v(xana.CR)={vdd < 1.75 ? 1.669 : vdd < 1.85 ? 1.759 : 1.847}
.nodeset v(xana.READY)={vdd < 1.75 ? 1.700 : vdd < 1.85 ? 1.800 : 1.900}
.nodeset v(xana.xbias.N2)={vdd < 1.75 ? 0.804 : vdd < 1.85 ? 0.810 : 0.822}
.nodeset v(xana.xbias.X1)={vdd < 1.75 ? 0.149 : vdd < 1.85 ? 0.200 : 0.246}
.nodeset v(xana.xbias.X2)={vdd < 1.75 ? 0.151 : vdd < 1.85 ? 0.201 : 0.245}
.nodeset v(xana.xbias.P3)={vdd < 1.75 ? 1.559 : vdd < 1.85 ? 1.616 : 1.680}
.nodeset v(xana.xbias.P4)={vdd < 1.75 ? 1.555 : vdd < 1.85 ? 1.612 : 1.674}
.nodeset v(xana.xbias.P5)={vdd < 1.75 ? 1.556 : vdd < 1.85 ? 1.613 : 1.675}
.nodeset v(xana.xbias.CS)={vdd < 1.75 ? 1.675 : vdd < 1.85 ? 1.767 : 1.859}
.nodeset v(xana.xbuf.NB)={vdd < 1.75 ? 0.734 : vdd < 1.85 ? 0.694 : 0.664}
.nodeset v(xana.xbuf.VBP)={vdd < 1.75 ? 0.342 : vdd < 1.85 ? 0.475 : 0.594}
.nodeset v(xana.xbuf.VCP)={vdd < 1.75 ? 0.199 : vdd < 1.85 ? 0.283 : 0.362}
.nodeset v(xana.xbuf.OUT1)={vdd < 1.75 ? 0.637 : vdd < 1.85 ? 0.878 : 1.095}
.nodeset v(xana.xbuf.MIRROR)={vdd < 1.75 ? 0.856 : vdd < 1.85 ? 0.882 : 0.921}
.nodeset v(xana.xbuf.LOAD1)={vdd < 1.75 ? 0.353 : vdd < 1.85 ? 0.442 : 0.519}
.nodeset v(xana.xbuf.LOAD2)={vdd < 1.75 ? 0.354 : vdd < 1.85 ? 0.442 : 0.518}
.nodeset v(xana.xbuf.FOLD1)={vdd < 1.75 ? 1.381 : vdd < 1.85 ? 1.374 : 1.380}
.nodeset v(xana.xbuf.FOLD2)={vdd < 1.75 ? 1.381 : vdd < 1.85 ? 1.374 : 1.379}
.nodeset v(xana.xbuf.TAIL)={vdd < 1.75 ? 0.486 : vdd < 1.85 ? 0.537 : 0.572}
.nodeset v(xana.xbuf.NT)={vdd < 1.75 ? 0.729 : vdd < 1.85 ? 0.691 : 0.662}
.nodeset v(xana.xtrim.VDDT)={vdd}

.control
set num_threads=1
optran 1 0 0 1u 100u 0
save v(VREF) v(VDDA) v(xana.xcore.S2)
+ v(xana.G) v(xana.D1) v(xana.D2) v(xana.NG) v(xana.VC) v(xana.T15) v(xana.VPTAT) v(xana.IB)
+ v(xana.CR) v(xana.VD) v(xana.T0) v(xana.T1) v(xana.T2) v(xana.T3) v(xana.T4) v(xana.T5)
+ v(xana.T6) v(xana.T7) v(xana.T8) v(xana.T9) v(xana.T10) v(xana.T11) v(xana.T12) v(xana.T13)
+ v(xana.T14) v(xana.xbias.N2) v(xana.xbias.X1) v(xana.xbias.X2) v(xana.xbias.P3) v(xana.xbias.P4)
+ v(xana.xbias.P5) v(xana.xbias.CS) v(xana.xbias.rx1) v(xana.xbias.rx2) v(xana.xbias.rx3)
+ v(xana.xbias.rx4) v(xana.xbias.rx5) v(xana.xbias.rx6) v(xana.xbias.rx7) v(xana.xbias.S1)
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
+ v(xana.xbias.rx3) v(xana.xbias.rx4) v(xana.xbias.rx5) v(xana.xbias.rx6) v(xana.xbias.rx7)
+ v(xana.xbias.S1) v(xana.xbias.S2N) v(xana.xbias.s1m) v(xana.xbias.s2m)
unset wr_vecnames
unset wr_singlescale
.endc
.end
