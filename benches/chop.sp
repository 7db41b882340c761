tavref chop: the buffer chopped at fchop from before a wake, then CHOP started on a settled static loop, code 8, 5 pF load
.include cells/tavref_analog.spice

* SUPPLY AND PINS
vdda VDDA 0 {vdd}
* EN rises at 2 us in each run; each tran starts from power-down.
ven en_drv 0 pwl(0 0 2u 0 2.0002u {vddd})
ren en_drv EN 1k
vfs fs_drv 0 0
rfs fs_drv FSTART 1k
* a clock of fchop with 2 ns edges, from t = 0 in the first run and from tstart in the second,
* written as a PWL of its edges in two sources in series (below)
vchop chop_drv chop_mid 0
vchop2 chop_mid 0 0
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

* STEP CLOCK
* Corners at the chopped run's step from tstart on, on a node of its own: ngspice lands a step on
* each, so the second run steps as the first once CHOP starts, and at up to 1 us through its
* static part. They sit a quarter step after CHOP's edges, so a corner of this PULSE stepped
* without its cut (below) is never at an edge.
vstep step 0 0
rstep step 0 1meg

* TOLERANCE
* The ripple is mostly glitches a few ns wide at CHOP's edges, a few tenths of a mV on a 1.2 V
* node, and at the default reltol Newton stops within 1.2 mV there: against reltol 1e-5 the
* default read 0.963 for 0.676 mV and 1.156 for 0.836 mV (ss_cold, 100 kHz, seeds 2 and 3), and
* from half to twice 1e-4 over the ten seeds at 100 kHz and 300 kHz. Reltol 1e-4 keeps Newton's
* tolerance, and trtol 100 lets the step grow away from the edges: 0.628 and 0.756 mV on those
* seeds, 7% and 9% under 1e-5, and 0.37 mV at 1 MHz (tt, no mismatch) against 0.418, in a third
* of the time of 1e-4 alone (doc/failures.md). KLU reads as ngspice's own solver within 0.1%, in
* two thirds of the time; the deck has no .noise, which KLU would break.
.option reltol=1e-4 trtol=100 klu

.csparam fchop={fchop}
.csparam settle={settle}
.csparam chop_high={vddd}

.control
set num_threads=1
* Steps at CHOP's edges can be under 0.1 ps, which ten digits of time would print as one.
set numdgt=15
save v(VREF) v(xana.VSEL) v(CHOP) v(EN) i(vdda) v(VDDA) v(xana.xcore.S2) v(xana.xbuf.INT) v(xana.xbuf.VI)
let chop_period = 1 / fchop
* The window is the fewest whole periods that last 4 us, and at least two, from the first
* rising edge of CHOP that comes settle (50 us) after EN or after CHOP's own start.
let window = chop_period * ceil(4u / chop_period - 1e-6)
if window < 2 * chop_period
  let window = 2 * chop_period
end
* The step cap: 50 ns at 300 kHz and 1 MHz, which read the ripple within 1% of 20 ns at reltol
* 1e-4 and trtol 50 (tt, 1 MHz); 100 ns at 100 kHz.
let chop_step = 50n + 50n * (fchop lt 2e5)

* CHOP's edges as a PWL, whose corners are breakpoints at the very times written. A PULSE at
* 1 MHz left some edges without the step cut that ngspice makes after a breakpoint (9 of 111 to
* 56 us in a scratch deck on an RC), a first step of 0.7 to 0.9 ns into the 2 ns ramp against
* 0.2 ns; in this bench such an edge's glitch read 0.8 mV against 0.3 mV (doc/failures.md).
* Edge k comes at t0 + k half periods, rising for even k. alter takes under 1000 values, so
* vchop has the first n1 edges (an even count: it ends low) and vchop2 the rest: up to about
* 480 edges, 240 us at 1 MHz. A longer run leaves CHOP still, which the post-script refuses.
let half = chop_period / 2

* CHOP CLOCKED FROM BEFORE THE WAKE
let first = chop_period * ceil((2u + settle) / chop_period - 1e-6)
let chop_stop = first + window + chop_period / 4
let t0 = 0
let nedge = ceil(chop_stop / half) + 1
let n1 = 2 * ceil(nedge / 4)
let pw = vector(4 * n1)
let pw2 = vector(4 * (nedge - n1))
let k = 0
while k < nedge
  let high = (k - 2 * floor(k / 2)) eq 0
  let j = 4 * k
  if k ge n1
    let j = 4 * (k - n1)
  end
  let te = t0 + k * half
  if k lt n1
    let pw[j] = te
    let pw[j + 1] = chop_high * (1 - high)
    let pw[j + 2] = te + 2n
    let pw[j + 3] = chop_high * high
  else
    let pw2[j] = te
    let pw2[j + 1] = chop_high * (1 - high)
    let pw2[j + 2] = te + 2n
    let pw2[j + 3] = chop_high * high
  end
  let k = k + 1
end
alter @vchop[pwl] = [ $&pw ]
alter @vchop2[pwl] = [ $&pw2 ]
tran $&chop_step $&chop_stop
let idd = -i(vdda)
let ir = v(VDDA) - v(xana.xcore.S2)
wrdata chop.txt v(VREF) v(xana.VSEL) v(CHOP) v(EN) idd ir v(xana.xbuf.INT) v(xana.xbuf.VI)

* CHOP STARTED ON THE STATIC LOOP
* CHOP held low through the wake; the ripple loop servoes VREF to its sense pair with the slow
* integrator, which has settled by tstart (98 us after EN), and then CHOP starts.
let tstart = 100u
let half_step = chop_step / 2
let step_start = tstart + chop_step / 4
alter @vstep[pulse] = [ 0 1 $&step_start $&half_step $&half_step 0 $&chop_step ]
let first = tstart + chop_period * ceil(settle / chop_period - 1e-6)
let chop_stop = first + window + chop_period / 4
let t0 = tstart
let nedge = ceil((chop_stop - tstart) / half) + 1
let n1 = 2 * ceil(nedge / 4)
let pw = vector(4 * n1)
let pw2 = vector(4 * (nedge - n1))
let k = 0
while k < nedge
  let high = (k - 2 * floor(k / 2)) eq 0
  let j = 4 * k
  if k ge n1
    let j = 4 * (k - n1)
  end
  let te = t0 + k * half
  if k lt n1
    let pw[j] = te
    let pw[j + 1] = chop_high * (1 - high)
    let pw[j + 2] = te + 2n
    let pw[j + 3] = chop_high * high
  else
    let pw2[j] = te
    let pw2[j + 1] = chop_high * (1 - high)
    let pw2[j + 2] = te + 2n
    let pw2[j + 3] = chop_high * high
  end
  let k = k + 1
end
alter @vchop[pwl] = [ $&pw ]
alter @vchop2[pwl] = [ $&pw2 ]
tran 1u $&chop_stop
let idd = -i(vdda)
let ir = v(VDDA) - v(xana.xcore.S2)
wrdata start.txt v(VREF) v(xana.VSEL) v(CHOP) v(EN) idd ir v(xana.xbuf.INT) v(xana.xbuf.VI)
.endc
.end
