tavref noise: output noise density and integrated noise at VREF, code 8, EN high, 5 pF load
.include cells/tavref_analog.spice

* SUPPLY AND PINS
vdda VDDA 0 dc {vdd} ac 1
ven en_drv 0 {vddd}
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

* POLY NOISE CHECK
* A string unit alone, its far end on a noiseless 1 Gohm: the density at PN must be
* sqrt(4kTR) if the kit's res_high_po makes thermal noise in .noise. A twin unit into a 0 V
* source gives R; the first unit's own 50 uV drop is below the solver's tolerance here.
vpoly PD 0 dc 0.1 ac 1
xpoly PD PN 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
rpoly PN 0 1g noisy=0
xtwin PD PS 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
vtwin PS 0 0

.control
set num_threads=1
* The figures stand only where the operating point has the core running (the string copy of
* M1 within 50% of its PTAT nominal), so a zero-current solution can't pass.
op
let icopy = abs(@m.xana.xbias.xmcs.msky130_fd_pr__pfet_01v8[id])
let inom = 2.1u * (@rtest[temp] + 273.15) / 300.15
let kelvin = @rtest[temp] + 273.15
let runit = v(PD) / abs(i(vtwin))
if icopy > 0.5 * inom & icopy < 1.5 * inom

  * DENSITY
  * A swept noise run leaves its integral as the current plot and its spectrum before it, so
  * the first run's spectrum is noise1; a one-point run leaves only its spectrum.
  noise v(VREF) vdda dec 20 0.1 1meg
  setplot noise1
  wrdata noise.txt onoise_spectrum
  noise v(VREF) vdda lin 1 1k 1k
  let density_1khz_nv = onoise_spectrum * 1e9
  echo "density_1khz_nv = $&density_1khz_nv"
  noise v(VREF) vdda lin 1 10 10
  let density_10hz_nv = onoise_spectrum * 1e9
  echo "density_10hz_nv = $&density_10hz_nv"

  * INTEGRATED
  noise v(VREF) vdda dec 20 0.1 10
  let noise_lf_uv = onoise_total * 1e6
  echo "noise_lf_uv = $&noise_lf_uv"
  noise v(VREF) vdda dec 20 10 100k
  let noise_band_uv = onoise_total * 1e6
  echo "noise_band_uv = $&noise_band_uv"

  * POLY UNIT
  noise v(PN) vpoly lin 1 1k 1k
  let poly_ratio = onoise_spectrum / sqrt(4 * const.boltz * op1.kelvin * op1.runit)
  echo "poly_noise_ratio = $&poly_ratio"
else
  echo "core not running: string copy current = $&icopy"
end
.endc
.end
