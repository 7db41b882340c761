tavref bias: V_DS of the NMOS mirror's devices at the running point, EN high, code 8
.include cells/tavref_core.spice
.include cells/tavref_start.spice
.include cells/tavref_trim.spice
.include cells/tavref_buf.spice
.include cells/tavref_tmux.spice

* SUPPLY AND PINS
vdda VDDA 0 {vdd}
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

* BIAS BLOCK AND THE BLOCKS AROUND IT
xcore VDDA 0 G D1 D2 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VD VPTAT tavref_core
xbias VDDA 0 G D1 D2 NG VC T15 VPTAT IB CR ENB tavref_bias
xstart VDDA 0 EN FSTART G NG CR READY ENB tavref_start
xtrim VDDA 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 C0 C1 C2 C3 VSEL tavref_trim
xbuf VDDA 0 EN CHOP READY IB VSEL VREF VREF tavref_buf
xtmux VDDA 0 EN SVD SPTAT SVREF VD VPTAT VREF VTEST tavref_tmux
cload VREF 0 5p
rtest VTEST 0 10meg

.control
set num_threads=1
save v(VDDA) v(xcore.S2) v(NG) v(VC) v(xbias.X1) v(xbias.X2) v(xbias.S1) v(xbias.S2N)

* OPERATING POINT
* A transient op with Newton and stepping off, as in the core's bench: Newton from zero fails
* on this circuit.
optran 0 0 0 1u 100u 0
op

* The post-script holds the margins only where the core runs: its I*R, V(VDDA) - V(S2), within
* 50% of its PTAT nominal.
let ir_v = v(VDDA) - v(xcore.S2)
echo "ir_v = $&ir_v"

* MIRROR HEADROOM
let vds_mn1 = v(xbias.X1) - v(xbias.S1)
let vds_mn2 = v(xbias.X2) - v(xbias.S2N)
let vds_mn1c = v(VC) - v(xbias.X1)
let vds_mn2c = v(NG) - v(xbias.X2)
echo "mirror_vds_mn1_v = $&vds_mn1"
echo "mirror_vds_mn2_v = $&vds_mn2"
echo "mirror_vds_mn1c_v = $&vds_mn1c"
echo "mirror_vds_mn2c_v = $&vds_mn2c"
.endc
.end
