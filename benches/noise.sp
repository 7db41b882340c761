tavref noise: output noise density, integrated noise and block shares at VREF, code 8, EN high, 5 pF load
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

* POLY NOISE CHECK
* A string unit alone, its far end on a noiseless 1 Gohm: the density at PN must be
* sqrt(4kTR) if the kit's res_high_po makes thermal noise in .noise. A twin unit into a 0 V
* source gives R; the first unit's own 50 uV drop is below the solver's tolerance here.
vpoly PD 0 dc 0.1 ac 1
xpoly PD PN 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
rpoly PN 0 1g noisy=0
xtwin PD PS 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
vtwin PS 0 0

* OPERATING POINT
* Newton from zero fails on this macro, and failed source stepping leaves 1 pS from every node
* to ground in ngspice's matrix. As in the psrr deck, a transient op with Newton and stepping
* off finds the running state, running.inc's seeds are set to it, and the op below and the
* noise analyses' own converge by Newton from them. With every op a transient op the bench took
* 55 s at tt, eight ops of 100 us.
.option reltol=1e-6
.include benches/running.inc

.control
set num_threads=1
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

* CORE RUNNING
* The figures stand only where the operating point has the core running: the pair's I*R,
* read at S2 (a label of the drawn core), within 50% of its PTAT nominal, so a zero-current
* solution can't pass; and where the ripple reduction loop has settled, INT within 50 mV of X3
* and VREF within 1 mV of VSEL, not railed. No device inside a block is probed: extraction
* renumbers them.
op
set oplot = "$curplot"
let kelvin = @rtest[temp] + 273.15
let core_ir = v(VDDA) - v(xana.xcore.s2)
let core_ratio = core_ir / (84.4m * kelvin / 300.15)
let runit = v(PD) / abs(i(vtwin))
let rrl_int_x3_mv = (v(xana.xbuf.INT) - v(xana.xbuf.X3)) * 1e3
let vref_vsel_mv = (v(VREF) - v(xana.VSEL)) * 1e3
echo "rrl_int_x3_mv = $&rrl_int_x3_mv"
echo "vref_vsel_mv = $&vref_vsel_mv"
if core_ratio > 0.5 & core_ratio < 1.5 & abs(rrl_int_x3_mv) < 50 & abs(vref_vsel_mv) < 1
  echo "core_ratio = $&core_ratio"

  * NOISE SUMMARY
  * Each device's and each noise source's rms over 0.1 Hz-100 kHz, summed by block in post.py.
  * A swept run leaves its integrals as the current plot and its spectrum as the one before;
  * the reset numbers them from noise2 on.
  noise v(VREF) vdda dec 5 0.1 100k 1
  print all > summary.txt

  * SPECTRUM
  noise v(VREF) vdda dec 20 0.1 1meg
  setplot previous
  wrdata noise.txt onoise_spectrum

  * DENSITIES
  * A one-point run leaves only its spectrum.
  noise v(VREF) vdda lin 1 100 100
  let density_100hz_nv = onoise_spectrum * 1e9
  echo "density_100hz_nv = $&density_100hz_nv"
  noise v(VREF) vdda lin 1 100k 100k
  let density_100khz_nv = onoise_spectrum * 1e9
  echo "density_100khz_nv = $&density_100khz_nv"

  * INTEGRATED
  noise v(VREF) vdda dec 20 0.1 10
  let noise_lf_uv = onoise_total * 1e6
  echo "noise_lf_uv = $&noise_lf_uv"
  noise v(VREF) vdda dec 20 10 100k
  let noise_band_uv = onoise_total * 1e6
  echo "noise_band_uv = $&noise_band_uv"

  * POLY UNIT
  noise v(PN) vpoly lin 1 1k 1k
  let poly_ratio = onoise_spectrum / sqrt(4 * const.boltz * {$oplot}.kelvin * {$oplot}.runit)
  echo "poly_noise_ratio = $&poly_ratio"
else
  echo "core not running or ripple loop not settled: I*R $&core_ratio of its PTAT nominal"
end
.endc
.end
