tavref start-up: the kick after EN rises from power-down, the drawn start-up among the schematics
.include cells/tavref_analog.spice
.include cells/tavref_core.spice
.include cells/tavref_bias.spice
.include cells/tavref_trim.spice
.include cells/tavref_buf.spice
.include cells/tavref_tmux.spice

* SUPPLY AND PINS
* EN rises at 1 us.
vdda VDDA 0 {vdd}
ven en_drv 0 pwl(0 0 1u 0 1.0002u {vddd})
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
* temperature; MS's current is V(KS) over it.
vks KD 0 1m
xks KD KT 0 sky130_fd_pr__res_high_po w=0.69 l=1
vkt KT 0 0
btk TK 0 v=temper

.control
set num_threads=1
save v(xana.xstart.KS) v(KD) vkt#branch v(VDDA) v(xana.xcore.S2) v(xana.READY) v(TK)
tran 5n 12u
let rks = v(KD) / abs(i(vkt))
let ims = v(xana.xstart.KS) / rks
let ir = v(VDDA) - v(xana.xcore.S2)

* KICK
* Its peak, the last time MS carried 20 nA or more and READY's first time above half of VDDA,
* each after EN; taken from the vectors, so that no failed measure can void a run. MS's current
* once settled is averaged with its sign over the last microsecond (the trapezoidal rule rings
* on KS, tens of uV up and down on alternate steps).
let kick_peak_ua = vecmax(ims) * 1e6
let t_kick_us = (vecmax(time * (abs(ims) ge 20n)) - 1u) * 1e6
let t_ready_us = (vecmin(time + 1 * (v(xana.READY) lt v(VDDA) / 2)) - 1u) * 1e6
meas tran ms_a avg ims from=11u to=12u
meas tran ir_end avg ir from=11u to=12u
meas tran celsius avg v(TK) from=11u to=12u
let ms_na = abs(ms_a) * 1e9

* The row stands only where the core then carries at least half of its PTAT current (I*R of
* 84.4 mV at 27 C), so that a start-up that never kicked can't pass with MS off.
let core_ratio = ir_end / (84.4m * (celsius + 273.15) / 300.15)
echo "core_ratio = $&core_ratio"
echo "kick_peak_ua = $&kick_peak_ua"
echo "t_kick_us = $&t_kick_us"
echo "t_ready_us = $&t_ready_us"
if core_ratio gt 0.5
  echo "ms_na = $&ms_na"
else
  echo "core not running: I*R at $&core_ratio of its PTAT nominal"
end
.endc
.end
