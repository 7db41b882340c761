tavref noise_chop: output noise of VREF from 0.1 to 10 Hz in each static phase of the chopper, code 8, EN high, 5 pF load
.include cells/tavref_analog.spice

* SUPPLY AND PINS
vdda VDDA 0 dc {vdd} ac 1
ven en_drv 0 {vddd}
ren en_drv EN 1k
vfs fs_drv 0 0
rfs fs_drv FSTART 1k
* low in the first phase, at VDDD in the second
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

* OPERATING POINT
* Every op, the noise analyses' own included, is a transient op with
* Newton and stepping off.
.option reltol=1e-6
.csparam chop_high={vddd}

.control
set num_threads=1
optran 0 0 0 1u 100u 0

* CORE RUNNING
op
let kelvin = @rtest[temp] + 273.15
let core_ratio = (v(VDDA) - v(xana.xcore.s2)) / (84.4m * kelvin / 300.15)
if core_ratio > 0.5 & core_ratio < 1.5
  echo "core_ratio = $&core_ratio"

  * NOISE SUMMARIES
  * Each device's and each noise source's rms from 0.1 to 10 Hz, CHOP low and then high; each
  * swept run leaves its spectrum and then its integrals, read by post.py.
  noise v(VREF) vdda dec 10 0.1 10 1
  setplot noise2
  print all > summary_low.txt
  alter vchop dc = $&chop_high
  noise v(VREF) vdda dec 10 0.1 10 1
  setplot noise4
  print all > summary_high.txt
else
  echo "core not running: I*R $&core_ratio of its PTAT nominal"
end
.endc
.end
