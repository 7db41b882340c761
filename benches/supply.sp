tavref supply: VDDA current enabled, then after EN falls, with FSTART low and high
.include cells/tavref_analog.spice

* SUPPLY AND PINS
* EN rises at 2 us and falls at 40 us; FSTART is low in the first run and high in the second.
vdda VDDA 0 {vdd}
ven en_drv 0 pwl(0 0 2u 0 2.0002u {vddd} 40u {vddd} 40.0002u 0)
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
.csparam fs_high={vddd}

.control
set num_threads=1
save i(vdda) v(VREF) @m.xana.xbias.xmcs.msky130_fd_pr__pfet_01v8[id]
tran 10n 85u
let icopy = abs(@m.xana.xbias.xmcs.msky130_fd_pr__pfet_01v8[id])
meas tran icopy_on find icopy at=35u
let inom = 2.1u * (@rtest[temp] + 273.15) / 300.15
if icopy_on > 0.5 * inom & icopy_on < 1.5 * inom
  meas tran idd_on avg i(vdda) from=25u to=35u
  let idd_on_ua = -idd_on * 1e6
  echo "idd_on_ua = $&idd_on_ua"
else
  echo "core not running: string copy current = $&icopy_on"
end
meas tran idd_off0 avg i(vdda) from=60u to=85u
let idd_off_fs0_na = -idd_off0 * 1e9
echo "idd_off_fs0_na = $&idd_off_fs0_na"

alter vfs dc = $&fs_high
tran 10n 85u
meas tran idd_off1 avg i(vdda) from=60u to=85u
let idd_off_fs1_na = -idd_off1 * 1e9
echo "idd_off_fs1_na = $&idd_off_fs1_na"
.endc
.end
