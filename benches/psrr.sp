tavref psrr: V_REF over VDDA at 100 Hz, EN high, 5 pF load
.include cells/tavref_analog.spice

* SUPPLY AND PINS
vdda VDDA 0 dc {vdd} ac 1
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
xana VDDA 0 EN FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
rtest VTEST 0 10meg

* OPERATING POINT
* Newton from zero fails on this macro, and so do gmin and source stepping; failed source
* stepping leaves 1 pS from every node to ground in ngspice's matrix for the rest of the run
* (V_REF 0.08 mV low). These nodesets name the running state of the bias and buffer nodes at
* tt, ss_cold and ff_hot, picked by the corner's supply (1.8, 1.7, 1.9 V), and Newton converges
* from them at codes 0 to 15. Elsewhere the op falls back to a 100 us transient op with no
* stepping (optran below), which reaches the same state as a wake.
* The tree's well rail VDDT is seeded at VDDA: left at 0 V, it starts Newton with every tap's
* junction into it forward-biased (buf_pm fell back at ss_cold, code 15, test pin on).
* Newton stops within reltol of each node: at the default 1e-3 the PSRR read 0.28 dB off at
* ss_cold, and from 1e-6 down it moves by under 0.001 dB.
.option reltol=1e-6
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
* The figure stands only where the operating point has the core running (its I*R,
* V(VDDA) - V(S2), within 50% of its PTAT nominal), so a zero-current solution can't pass.
op
let ir = v(VDDA) - v(xana.xcore.S2)
let irnom = 84.4m * (@rtest[temp] + 273.15) / 300.15
if ir > 0.5 * irnom & ir < 1.5 * irnom

  * MIRROR HEADROOM
  * V_DS of the NMOS mirror's devices from labelled nodes of the bias block; the post-script
  * holds each to its V_DSsat at this corner.
  let vds_mn1 = v(xana.xbias.X1) - v(xana.xbias.S1)
  let vds_mn2 = v(xana.xbias.X2) - v(xana.xbias.S2N)
  let vds_mn1c = v(xana.VC) - v(xana.xbias.X1)
  let vds_mn2c = v(xana.NG) - v(xana.xbias.X2)
  echo "mirror_vds_mn1_v = $&vds_mn1"
  echo "mirror_vds_mn2_v = $&vds_mn2"
  echo "mirror_vds_mn1c_v = $&vds_mn1c"
  echo "mirror_vds_mn2c_v = $&vds_mn2c"

  * SUPPLY REJECTION
  ac dec 20 1 1meg
  meas ac gain_100hz find vdb(VREF) at=100
  let psrr_100hz_db = gain_100hz
  echo "psrr_100hz_db = $&psrr_100hz_db"
  wrdata psrr.txt v(VREF)
else
  echo "core not running: I*R = $&ir"
end
.endc
.end
