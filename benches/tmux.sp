tavref tmux: V_d at the test pin against the internal node, VTEST into a tester's load
.include cells/tavref_analog.spice

* SOLVER
* KLU gives the figures of ngspice's default solver within its tolerance; at tt it ran the top,
* supply, tmux and brownout decks 45, 15, 15 and 18% faster.
.option klu

* SUPPLY AND PINS
* EN rises at 2 us and the mux selects V_d at 24 us; the tree sits at code 8.
vdda VDDA 0 {vdd}
ven en_drv 0 pwl(0 0 2u 0 2.0002u {vddd})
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
vsd sd_drv 0 pwl(0 0 24u 0 24.0002u {vddd})
rsd sd_drv SVD 1k
vsp sp_drv 0 0
rsp sp_drv SPTAT 1k
vsr sr_drv 0 0
rsr sr_drv SVREF 1k

* MACRO AND LOADS
xana VDDA 0 EN CHOP FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
* A tester's pin and cable on VTEST: 10 Mohm in parallel with 100 pF.
rtest VTEST 0 10meg
ctest VTEST 0 100p

.control
set num_threads=1
save v(VTEST) v(xana.vd) v(VDDA) v(xana.xcore.S2)
tran 10n 130u
let ir = v(VDDA) - v(xana.xcore.S2)
meas tran ir_off avg ir from=20u to=24u
meas tran ir_on avg ir from=120u to=130u
let irnom = 84.4m * (@rtest[temp] + 273.15) / 300.15
let running = 1
if ir_off < 0.5 * irnom | ir_off > 1.5 * irnom
  let running = 0
end
if ir_on < 0.5 * irnom | ir_on > 1.5 * irnom
  let running = 0
end
if running = 0
  echo "core not running: I*R = $&ir_off, $&ir_on"
end

* CHANNEL OFF, THEN ON
* The tester's 100 pF, empty, pulls VD and the whole string down when the channel closes: the
* diode turns off and only I_PTAT recharges the pin, in some 75 us at ss_cold. The reading is
* taken from 120 us, once VD has moved by less than 10 uV over the 10 us before.
if running = 1
  meas tran vd_off avg v(xana.vd) from=20u to=24u
  meas tran vd_before avg v(xana.vd) from=110u to=120u
  let verr = v(VTEST) - v(xana.vd)
  meas tran verr_avg avg verr from=120u to=130u
  meas tran vd_avg avg v(xana.vd) from=120u to=130u
  if abs(vd_avg - vd_before) > 10u
    let running = 0
    echo "V_d not settled: $&vd_before then $&vd_avg"
  end
end
if running = 1
  let vd_err_mv = abs(verr_avg) * 1e3
  let vd_shift_mv = abs(vd_off - vd_avg) * 1e3
  let vd_v = vd_avg
  let ron_kohm = abs(verr_avg) / (vd_avg / 10meg) / 1e3
  let rvd_kohm = abs(vd_off - vd_avg) / (vd_avg / 10meg) / 1e3
  echo "vd_v = $&vd_v"
  echo "ron_kohm = $&ron_kohm"
  echo "rvd_kohm = $&rvd_kohm"
  echo "vd_err_mv = $&vd_err_mv"
  echo "vd_shift_mv = $&vd_shift_mv"
end
.endc
.end
