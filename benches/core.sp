tavref core: I*R of the drawn pair, V(VDDA) - V(S2), over -40 to 85 C, EN high
.include cells/tavref_bias.spice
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

* CORE AND THE BLOCKS AROUND IT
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
save v(VDDA) v(xcore.s2)

* Each point is a transient op with Newton and stepping off: Newton fails on this circuit, and
* gmin and source stepping failed first at 23 of the 26 points, took 78 s at tt and left 1 pS
* from every node to ground in ngspice's matrix. 5 C steps: 27 C read between 25 and 30 C agrees
* with a 1 C sweep within 1 uV.
optran 0 0 0 1u 100u 0
dc temp -40 85 5
let ir = v(VDDA) - v(xcore.s2)
let celsius = -40 + 5 * vector(length(ir))

* The figures stand only where the core runs at every temperature of the sweep: I*R within 50%
* of its PTAT nominal (84 mV at 27 C), so a zero-current solution can't pass.
let ratio = ir / (84m * (celsius + 273.15) / 300.15)
if vecmin(ratio) > 0.5 & vecmax(ratio) < 1.5
  meas dc ir_m40 find ir at=-40
  meas dc ir_27 find ir at=27
  meas dc ir_85 find ir at=85
  let ir_m40c_mv = ir_m40 * 1000
  let ir_27c_mv = ir_27 * 1000
  let ir_85c_mv = ir_85 * 1000
  echo "ir_m40c_mv = $&ir_m40c_mv"
  echo "ir_27c_mv = $&ir_27c_mv"
  echo "ir_85c_mv = $&ir_85c_mv"
else
  let low_mv = vecmin(ir) * 1000
  let high_mv = vecmax(ir) * 1000
  echo "core not running: I*R from $&low_mv to $&high_mv mV"
end
.endc
.end
