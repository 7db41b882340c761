tavref tmux: V_d at the test pin against the internal node, VTEST into 10 Mohm
.include cells/tavref_analog.spice

* SUPPLY AND PINS
* EN rises at 2 us; the mux selects V_d, the tree sits at code 8.
vdda VDDA 0 {vdd}
ven en_drv 0 pwl(0 0 2u 0 2.0002u {vddd})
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
vsd sd_drv 0 {vddd}
rsd sd_drv SVD 1k
vsp sp_drv 0 0
rsp sp_drv SPTAT 1k
vsr sr_drv 0 0
rsr sr_drv SVREF 1k

* MACRO AND LOADS
xana VDDA 0 EN FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
rtest VTEST 0 10meg

.control
set num_threads=1
save v(VTEST) v(xana.vd) @m.xana.xbias.xmcs.msky130_fd_pr__pfet_01v8[id]
tran 10n 30u
let icopy = abs(@m.xana.xbias.xmcs.msky130_fd_pr__pfet_01v8[id])
meas tran icopy_end avg icopy from=25u to=30u
let inom = 2.1u * (@rtest[temp] + 273.15) / 300.15
if icopy_end > 0.5 * inom & icopy_end < 1.5 * inom
  let verr = v(VTEST) - v(xana.vd)
  meas tran verr_avg avg verr from=25u to=30u
  meas tran vd_avg avg v(xana.vd) from=25u to=30u
  let vd_err_mv = abs(verr_avg) * 1e3
  let vd_v = vd_avg
  let itest_na = vd_avg / 10meg * 1e9
  let ron_kohm = abs(verr_avg) / (vd_avg / 10meg) / 1e3
  echo "vd_v = $&vd_v"
  echo "ron_kohm = $&ron_kohm"
  echo "vd_err_mv = $&vd_err_mv"
else
  echo "core not running: string copy current = $&icopy_end"
end
.endc
.end
