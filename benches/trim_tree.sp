tavref trim tree: V_SEL against the selected tap at each of the 16 codes, the tree alone

* PRECISION
* The errors are leakage times the on path, well under 1 uV: at the default reltol Newton stops
* within about 1 mV of the taps.
.option reltol=1e-7 vntol=1e-9

* SUPPLY
vdda VDDA 0 {vdd}

* STRING
* The core's string and junction in the kit's units: 40 units of 5 kohm from V_d to T0, one a
* code up to T15, and the 48 long units of the top load from T15 to ground. The bias block's
* cascoded copy feeds T15 with I_PTAT, 2.1 uA at 27 C. Each tap then sits at its level (1.12 to
* 1.26 V at tt) behind 200 to 270 kohm, as in the macro.
bptat VDDA T15 i = 2.1u * (temper + 273.15) / 300.15
xq1d 0 0 VD sky130_fd_pr__pnp_05v5_W0p68L0p68
xs0 VD b1 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs1 b1 b2 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs2 b2 b3 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs3 b3 b4 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs4 b4 b5 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs5 b5 b6 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs6 b6 b7 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs7 b7 b8 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs8 b8 b9 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs9 b9 b10 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs10 b10 b11 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs11 b11 b12 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs12 b12 b13 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs13 b13 b14 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs14 b14 b15 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs15 b15 b16 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs16 b16 b17 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs17 b17 b18 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs18 b18 b19 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs19 b19 b20 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs20 b20 b21 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs21 b21 b22 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs22 b22 b23 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs23 b23 b24 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs24 b24 b25 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs25 b25 b26 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs26 b26 b27 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs27 b27 b28 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs28 b28 b29 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs29 b29 b30 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs30 b30 b31 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs31 b31 b32 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs32 b32 b33 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs33 b33 b34 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs34 b34 b35 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs35 b35 b36 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs36 b36 b37 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs37 b37 b38 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs38 b38 b39 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xs39 b39 T0 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt1 T0 T1 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt2 T1 T2 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt3 T2 T3 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt4 T3 T4 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt5 T4 T5 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt6 T5 T6 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt7 T6 T7 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt8 T7 T8 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt9 T8 T9 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt10 T9 T10 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt11 T10 T11 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt12 T11 T12 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt13 T12 T13 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt14 T13 T14 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xt15 T14 T15 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xq1 T15 q1 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq2 q1 q2 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq3 q2 q3 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq4 q3 q4 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq5 q4 q5 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq6 q5 q6 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq7 q6 q7 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq8 q7 q8 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq9 q8 q9 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq10 q9 q10 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq11 q10 q11 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq12 q11 q12 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq13 q12 q13 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq14 q13 q14 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq15 q14 q15 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq16 q15 q16 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq17 q16 q17 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq18 q17 q18 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq19 q18 q19 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq20 q19 q20 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq21 q20 q21 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq22 q21 q22 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq23 q22 q23 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq24 q23 q24 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq25 q24 q25 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq26 q25 q26 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq27 q26 q27 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq28 q27 q28 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq29 q28 q29 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq30 q29 q30 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq31 q30 q31 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq32 q31 q32 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq33 q32 q33 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq34 q33 q34 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq35 q34 q35 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq36 q35 q36 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq37 q36 q37 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq38 q37 q38 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq39 q38 q39 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq40 q39 q40 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq41 q40 q41 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq42 q41 q42 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq43 q42 q43 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq44 q43 q44 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq45 q44 q45 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq46 q45 q46 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq47 q46 q47 0 sky130_fd_pr__res_high_po w=0.69 l=200
xq48 q47 0 0 sky130_fd_pr__res_high_po w=0.69 l=200

* SELECTS
* The register's outputs on VDDD, each through 1 kohm.
vc0 c0_drv 0 0
rc0 c0_drv C0 1k
vc1 c1_drv 0 0
rc1 c1_drv C1 1k
vc2 c2_drv 0 0
rc2 c2_drv C2 1k
vc3 c3_drv 0 {vddd}
rc3 c3_drv C3 1k

* TREE
* VSEL feeds only the buffer's input gate: no DC load.
xtrim VDDA 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 C0 C1 C2 C3 VSEL tavref_trim

.control
set num_threads=1
save v(VSEL) v(VDDA) v(xtrim.VDDT) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) v(T7) v(T8) v(T9) v(T10) v(T11) v(T12) v(T13) v(T14) v(T15)
let high = @vc3[dc]

* EACH CODE
* V_SEL must sit within 1 mV of its tap: a wrong or open path puts it on another tap, 9 mV or
* more away, and the figure is printed only where it does not.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b3 = floor($code / 8)
  alter vc0 dc = b0 * const.high
  alter vc1 dc = b1 * const.high
  alter vc2 dc = b2 * const.high
  alter vc3 dc = b3 * const.high
  op
  let err_uv = abs(v(VSEL) - v(T$code)) * 1e6
  let vtap = v(T$code)
  echo "vtap_c{$code}_v = $&vtap"
  if err_uv < 1000
    echo "vsel_err_uv = $&err_uv"
  else
    echo "V_SEL off its tap at code {$code}: error $&err_uv uV"
  end
  if $code = 8
    let vddt_mv = (v(VDDA) - v(xtrim.VDDT)) * 1e3
    echo "vddt_drop_mv = $&vddt_mv"
  end
  destroy
end
.endc
.end
