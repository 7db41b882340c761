tavref psrr: V_REF over VDDA at 100 Hz, EN high, 5 pF load
.include cells/tavref_analog.spice

* SUPPLY AND PINS
vdda VDDA 0 dc {vdd} ac 1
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
xana VDDA 0 EN CHOP FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
rtest VTEST 0 10meg

* OPERATING POINT
* Newton stops within reltol of each node: at the default 1e-3 the PSRR read 0.28 dB off at
* ss_cold, and from 1e-6 down it moves by under 0.001 dB.
.option reltol=1e-6
.include benches/running.inc

.control
set num_threads=1
* OPERATING POINT
* A transient op with Newton and stepping off finds the running state; running.inc's seeds are
* then set to it, and every later op converges by Newton from them. Every node of the ripple
* reduction loop's integrator path is among them: should Newton fail, the transient op that
* follows starts from its last iterate, not from zero, and fails too.
optran 0 0 0 1u 100u 0
op
foreach node G VC NG D1 D2 IB CR READY
  let seed = v(xana.$node)
  alterparam ns_$node = $&seed
end
foreach node N2 X1 X2 S1 S2N P3 P4 P5 CS
  let seed = v(xana.xbias.$node)
  alterparam ns_$node = $&seed
end
foreach node NB VBP VCP OUT1 MIRROR LOAD1 LOAD2 FOLD1 FOLD2 TAIL NT INT VI X3 D3A D3B L3A L3B T3 T4
  let seed = v(xana.xbuf.$node)
  alterparam ns_$node = $&seed
end
foreach node N1 N2 R1 R2
  let seed = v(xana.xbuf.$node)
  alterparam ns_nor_$node = $&seed
end
let seed = v(xana.xtrim.VDDT)
alterparam ns_vddt = $&seed
reset
optran 1 0 0 1u 100u 0

* The figures stand only where the operating point has the core running (its I*R,
* V(VDDA) - V(S2), within 50% of its PTAT nominal) and the ripple reduction loop settled (INT
* within 50 mV of X3, VREF within 1 mV of VSEL), so a zero-current solution or a railed
* integrator can't pass.
op
let ir = v(VDDA) - v(xana.xcore.S2)
let irnom = 84.4m * (@rtest[temp] + 273.15) / 300.15
let rrl_int_x3_mv = (v(xana.xbuf.INT) - v(xana.xbuf.X3)) * 1e3
let vref_vsel_mv = (v(VREF) - v(xana.VSEL)) * 1e3
echo "rrl_int_x3_mv = $&rrl_int_x3_mv"
echo "vref_vsel_mv = $&vref_vsel_mv"
if ir > 0.5 * irnom & ir < 1.5 * irnom & abs(rrl_int_x3_mv) < 50 & abs(vref_vsel_mv) < 1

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
  echo "core not running or ripple loop not settled: I*R = $&ir"
end
.endc
.end
