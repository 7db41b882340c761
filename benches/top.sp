tavref top: the whole macro with its register in Icarus, against the analog blocks driven directly
.include cells/tavref.spice
.include cells/tavref_analog.spice
.model tavref_tar d_cosim simulation="ivlng" sim_args=["$ROOT/build/tavref_tar.vvp"] delay=500p

* SOLVER
* KLU gives the figures of ngspice's default solver within its tolerance; at tt it ran the top,
* supply, tmux and brownout decks 45, 15, 15 and 18% faster.
.option klu

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* TESTER
* 0 to 28 us: TRST_N low, code from the TRIM pins (5, then 1, 2, 4, 8), EN high from 1 us.
* TRST_N falls at 10 ns, after the operating point, so the register sees a reset edge as at
* power-on; an input that starts low gives Icarus no edge.
* 28 us: EN low, TRIM pins to 0. 29 us: TRST_N released. 30 us: the tester writes code 8,
* override, channel VREF. 31 us: EN high again.
* 43, 47, 51, 55 us: codes 1, 2, 4, 8 by override with channels V_d, VPTAT, VREF and off.
* TCK runs at 25 MHz in bursts of nine edges: eight shifts, then the strobe with TLD high.
vtck1 tck1 0 pulse(0 {vddd} 30u 200p 200p 19.8n 40n 9)
vtck2 tck2 tck1 pulse(0 {vddd} 43u 200p 200p 19.8n 40n 9)
vtck3 tck3 tck2 pulse(0 {vddd} 47u 200p 200p 19.8n 40n 9)
vtck4 tck4 tck3 pulse(0 {vddd} 51u 200p 200p 19.8n 40n 9)
vtck5 tck_drv tck4 pulse(0 {vddd} 55u 200p 200p 19.8n 40n 9)
rtck tck_drv TCK 1k
* The TDI and TLD point lists below are typed out by benches/top_words.py.
vtdi tdi_drv 0 pwl(0 0 29.98u 0 29.9802u {vddd} 30.02u {vddd} 30.0202u 0 30.14u 0 30.1402u {vddd}
+ 30.18u {vddd} 30.1802u 0 30.22u 0 30.2202u {vddd} 30.3u {vddd} 30.3002u 0
+ 43.1u 0 43.1002u {vddd} 43.18u {vddd} 43.1802u 0 43.26u 0 43.2602u {vddd} 43.3u {vddd} 43.3002u 0
+ 47.06u 0 47.0602u {vddd} 47.1u {vddd} 47.1002u 0 47.14u 0 47.1402u {vddd} 47.18u {vddd}
+ 47.1802u 0 47.22u 0 47.2202u {vddd} 47.26u {vddd} 47.2602u 0
+ 51.02u 0 51.0202u {vddd} 51.06u {vddd} 51.0602u 0 51.14u 0 51.1402u {vddd} 51.18u {vddd}
+ 51.1802u 0 51.22u 0 51.2202u {vddd} 51.3u {vddd} 51.3002u 0
+ 54.98u 0 54.9802u {vddd} 55.02u {vddd} 55.0202u 0 55.14u 0 55.1402u {vddd} 55.18u {vddd}
+ 55.1802u 0)
rtdi tdi_drv TDI 1k
vtld tld_drv 0 pwl(0 0 30.3u 0 30.3002u {vddd} 30.34u {vddd} 30.3402u 0 43.3u 0 43.3002u {vddd}
+ 43.34u {vddd} 43.3402u 0 47.3u 0 47.3002u {vddd} 47.34u {vddd} 47.3402u 0 51.3u 0 51.3002u {vddd}
+ 51.34u {vddd} 51.3402u 0 55.3u 0 55.3002u {vddd} 55.34u {vddd} 55.3402u 0)
rtld tld_drv TLD 1k
vtrst trst_drv 0 pwl(0 {vddd} 10n {vddd} 10.2n 0 29u 0 29.0002u {vddd})
rtrst trst_drv TRST_N 1k
vtrim0 trim0_drv 0 pwl(0 {vddd} 16u {vddd} 16.0002u 0)
rtrim0 trim0_drv TRIM0 1k
vtrim1 trim1_drv 0 pwl(0 0 16u 0 16.0002u {vddd} 20u {vddd} 20.0002u 0)
rtrim1 trim1_drv TRIM1 1k
vtrim2 trim2_drv 0 pwl(0 {vddd} 12u {vddd} 12.0002u 0 20u 0 20.0002u {vddd} 24u {vddd} 24.0002u 0)
rtrim2 trim2_drv TRIM2 1k
vtrim3 trim3_drv 0 pwl(0 0 24u 0 24.0002u {vddd} 28u {vddd} 28.0002u 0)
rtrim3 trim3_drv TRIM3 1k
ven en_drv 0 pwl(0 0 1u 0 1.0002u {vddd} 28u {vddd} 28.0002u 0 31u 0 31.0002u {vddd})
ren en_drv EN 1k
* The buffer runs chopped at 100 kHz from the start, through both wakes, in the macro and in its
* reference alike. At 1 MHz each run took 280 s against 39 s; the chop bench holds both rates.
vchop chop_drv 0 pulse(0 {vddd} 2.5u 2n 2n 4.998u 10u)
rchop chop_drv CHOP 1k

* MACRO AND LOADS
xtavref VDDA VDDD 0 EN CHOP TRIM0 TRIM1 TRIM2 TRIM3 VREF VTEST TCK TDI TLD TRST_N TDO tavref
cload VREF 0 5p
rtest VTEST 0 10meg
ctdo TDO 0 1p

* REFERENCE
* The analog blocks alone, driven with the bits the register should give, changing at each strobe.
rref_en en_drv REF_EN 1k
rref_chop chop_drv REF_CHOP 1k
vref_fs ref_fs_drv 0 0
rref_fs ref_fs_drv REF_FSTART 1k
vref_c0 ref_c0_drv 0 pwl(0 {vddd} 16u {vddd} 16.0002u 0 43.32u 0 43.3202u {vddd} 47.32u {vddd}
+ 47.3202u 0)
rref_c0 ref_c0_drv REF_C0 1k
vref_c1 ref_c1_drv 0 pwl(0 0 16u 0 16.0002u {vddd} 20u {vddd} 20.0002u 0 47.32u 0 47.3202u {vddd}
+ 51.32u {vddd} 51.3202u 0)
rref_c1 ref_c1_drv REF_C1 1k
vref_c2 ref_c2_drv 0 pwl(0 {vddd} 12u {vddd} 12.0002u 0 20u 0 20.0002u {vddd} 24u {vddd} 24.0002u 0
+ 51.32u 0 51.3202u {vddd} 55.32u {vddd} 55.3202u 0)
rref_c2 ref_c2_drv REF_C2 1k
vref_c3 ref_c3_drv 0 pwl(0 0 24u 0 24.0002u {vddd} 28u {vddd} 28.0002u 0 30.32u 0 30.3202u {vddd}
+ 43.32u {vddd} 43.3202u 0 55.32u 0 55.3202u {vddd})
rref_c3 ref_c3_drv REF_C3 1k
vref_svd ref_svd_drv 0 pwl(0 0 43.32u 0 43.3202u {vddd} 47.32u {vddd} 47.3202u 0)
rref_svd ref_svd_drv REF_SVD 1k
vref_sptat ref_sptat_drv 0 pwl(0 0 47.32u 0 47.3202u {vddd} 51.32u {vddd} 51.3202u 0)
rref_sptat ref_sptat_drv REF_SPTAT 1k
vref_svref ref_svref_drv 0 pwl(0 0 30.32u 0 30.3202u {vddd} 43.32u {vddd} 43.3202u 0
+ 51.32u 0 51.3202u {vddd} 55.32u {vddd} 55.3202u 0)
rref_svref ref_svref_drv REF_SVREF 1k
xreference VDDA 0 REF_EN REF_CHOP REF_FSTART REF_C0 REF_C1 REF_C2 REF_C3 REF_SVD REF_SPTAT REF_SVREF
+ REF_VREF REF_VTEST tavref_analog
cref_load REF_VREF 0 5p
rref_test REF_VTEST 0 10meg

.csparam vddd_level={vddd}

.control
set num_threads=1
save v(VREF) v(VTEST) v(REF_VREF) v(REF_VTEST) v(TDO) v(VDDA)
+ v(xtavref.xana.xcore.S2) v(xreference.xcore.S2)
tran 10n 59u

* CORE RUNNING
* Each core's I*R, V(VDDA) - V(S2), must stay above half its nominal at 27 C (84.4 mV).
let ir_macro = v(VDDA) - v(xtavref.xana.xcore.S2)
let ir_ref = v(VDDA) - v(xreference.xcore.S2)
meas tran ir_macro_min1 min ir_macro from=11u to=28u
meas tran ir_macro_min2 min ir_macro from=42u to=59u
meas tran ir_ref_min1 min ir_ref from=11u to=28u
meas tran ir_ref_min2 min ir_ref from=42u to=59u
let running = 1
if ir_macro_min1 < 42.2m | ir_macro_min2 < 42.2m
  let running = 0
end
if ir_ref_min1 < 42.2m | ir_ref_min2 < 42.2m
  let running = 0
end

* COMPARISONS
* Each window is the last microsecond of a setting; windows 1-5 are the TRIM path (codes 5, 1,
* 2, 4, 8), 6 is case 1 (code 8 on VREF), 7-10 the override path with V_d, VPTAT, VREF and off.
let dvref = v(VREF) - v(REF_VREF)
let dvtest = v(VTEST) - v(REF_VTEST)
let mismatches = 0
let k = 1
foreach tend 12e-6 16e-6 20e-6 24e-6 28e-6 43e-6 47e-6 51e-6 55e-6 59e-6
  let tstart = $tend - 1e-6
  meas tran vref_$&k avg v(VREF) from=$&tstart to=$tend
  meas tran vtest_$&k avg v(VTEST) from=$&tstart to=$tend
  meas tran dvref_$&k avg dvref from=$&tstart to=$tend
  meas tran dvtest_$&k avg dvtest from=$&tstart to=$tend
  if abs(dvref_$&k) > 3e-3 | abs(dvtest_$&k) > 3e-3
    let mismatches = mismatches + 1
  end
  let k = k + 1
end

* TDO READBACK
* Each write shifts out the word before it, MSB first; TDO is read 10 ns before each rising TCK.
let tdo_bad = 0
let n = 1
let tread = 30e-6 - 10e-9
foreach bit 0 0 0 0 0 0 0 0
  meas tran tdo_$&n find v(TDO) at=$&tread
  if abs((tdo_$&n > 0.5 * vddd_level) - $bit) > 0.5
    let tdo_bad = tdo_bad + 1
  end
  let tread = tread + 40e-9
  let n = n + 1
end
let tread = 43e-6 - 10e-9
foreach bit 1 0 0 0 1 0 1 1
  meas tran tdo_$&n find v(TDO) at=$&tread
  if abs((tdo_$&n > 0.5 * vddd_level) - $bit) > 0.5
    let tdo_bad = tdo_bad + 1
  end
  let tread = tread + 40e-9
  let n = n + 1
end
let tread = 47e-6 - 10e-9
foreach bit 0 0 0 1 1 0 0 1
  meas tran tdo_$&n find v(TDO) at=$&tread
  if abs((tdo_$&n > 0.5 * vddd_level) - $bit) > 0.5
    let tdo_bad = tdo_bad + 1
  end
  let tread = tread + 40e-9
  let n = n + 1
end
let tread = 51e-6 - 10e-9
foreach bit 0 0 1 0 1 0 1 0
  meas tran tdo_$&n find v(TDO) at=$&tread
  if abs((tdo_$&n > 0.5 * vddd_level) - $bit) > 0.5
    let tdo_bad = tdo_bad + 1
  end
  let tread = tread + 40e-9
  let n = n + 1
end
let tread = 55e-6 - 10e-9
foreach bit 0 1 0 0 1 0 1 1
  meas tran tdo_$&n find v(TDO) at=$&tread
  if abs((tdo_$&n > 0.5 * vddd_level) - $bit) > 0.5
    let tdo_bad = tdo_bad + 1
  end
  let tread = tread + 40e-9
  let n = n + 1
end

* RESULTS
echo "mismatches = $&mismatches"
if tdo_bad = 0
  echo "tdo_ok = 1"
else
  echo "tdo_ok = 0"
end
if running = 0
  echo "core not running in one of the instances"
else
  if mismatches = 0
    echo "vref_v = $&vref_6"
  end
end
.endc
.end
