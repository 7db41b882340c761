tavref psrr: V_REF over VDDA at 100 Hz at every code, EN high, 5 pF load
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
vc3 c3_drv 0 0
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
let high = @ven[dc]

* OPERATING POINT
* A transient op with Newton and stepping off finds the running state at code 0; running.inc's
* seeds are then set to it, and the op of code 0 converges by Newton from them. Every node of
* the ripple reduction loop's integrator path is among them: should Newton fail, the transient op
* that follows starts from its last iterate, not from zero, and fails too. Each later code's op
* starts from the seeds of the code before it, 9 mV away: from code 0's seeds, Newton fell back
* to the transient op at code 12 and failed at code 13 (ff_hot at 1.7 V).
optran 0 0 0 1u 100u 0
op
set worst_db = -1000

* SUPPLY REJECTION AT EVERY CODE
* The trim may pick any code, and the string's share of V_REF's supply term grows with the code.
* The figures stand only where the core runs (its I*R, V(VDDA) - V(S2), within 50% of its PTAT
* nominal) and the ripple reduction loop has settled (INT within 50 mV of X3, VREF within 1 mV
* of VSEL), so a zero-current solution or a railed integrator ends the run without a figure.
* The post-script takes the worst code's figure for the rows; psrr.txt holds that code's sweep.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  alter vc0 dc = bit0 * const.high
  alter vc1 dc = bit1 * const.high
  alter vc2 dc = bit2 * const.high
  alter vc3 dc = bit3 * const.high
  optran 1 0 0 1u 100u 0
  op
  set opplot = "$curplot"
  let ir = v(VDDA) - v(xana.xcore.S2)
  let irnom = 84.4m * (@rtest[temp] + 273.15) / 300.15
  let rrl_int_x3_mv = (v(xana.xbuf.INT) - v(xana.xbuf.X3)) * 1e3
  let vref_vsel_mv = (v(VREF) - v(xana.VSEL)) * 1e3
  echo "rrl_int_x3_c{$code}_mv = $&rrl_int_x3_mv"
  echo "vref_vsel_c{$code}_mv = $&vref_vsel_mv"
  if ir < 0.5 * irnom | ir > 1.5 * irnom | abs(rrl_int_x3_mv) > 50 | abs(vref_vsel_mv) > 1
    echo "core not running or ripple loop not settled at code {$code}: I*R = $&ir"
    quit
  end

  * MIRROR HEADROOM
  * V_DS of the NMOS mirror's devices from labelled nodes of the bias block, at code 0 (the tree
  * draws no current from the string); the post-script holds each to its V_DSsat at this corner
  * and supply.
  if $code = 0
    let vds_mn1 = v(xana.xbias.X1) - v(xana.xbias.S1)
    let vds_mn2 = v(xana.xbias.X2) - v(xana.xbias.S2N)
    let vds_mn1c = v(xana.VC) - v(xana.xbias.X1)
    let vds_mn2c = v(xana.NG) - v(xana.xbias.X2)
    echo "mirror_vds_mn1_v = $&vds_mn1"
    echo "mirror_vds_mn2_v = $&vds_mn2"
    echo "mirror_vds_mn1c_v = $&vds_mn1c"
    echo "mirror_vds_mn2c_v = $&vds_mn2c"
  end

  ac dec 20 1 1meg
  meas ac gain_100hz find vdb(VREF) at=100
  echo "psrr_c{$code}_db = $&gain_100hz"
  if gain_100hz > $worst_db
    set worst_db = "$&gain_100hz"
    set worst_code = $code
    wrdata psrr.txt v(VREF)
  end
  destroy
  setplot $opplot
end
echo "psrr_sweep_code = $worst_code"
.endc
.end
