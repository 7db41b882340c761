tavref chop: the buffer's offset with CHOP held low, then a wake with CHOP clocked at fchop, code 8, 5 pF load
.include cells/tavref_analog.spice

* SUPPLY AND PINS
vdda VDDA 0 {vdd}
* EN rises at 2 us in each run; each tran starts from power-down.
ven en_drv 0 pwl(0 0 2u 0 2.0002u {vddd})
ren en_drv EN 1k
vfs fs_drv 0 0
rfs fs_drv FSTART 1k
* held low in the first run, a clock of fchop with 2 ns edges in the second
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

.csparam fchop={fchop}
.csparam chop_high={vddd}

.control
set num_threads=1
save v(VREF) v(xana.VSEL) v(CHOP) v(EN) i(vdda) v(VDDA) v(xana.xcore.S2)

* CHOP HELD LOW
* No clock in this run: a 100 ns step cap, against 20 ns with the clock.
* The ripple reduction loop still runs, as a slow servo of VREF to its sense pair's input; its
* integrator is held until about 4 us after the core runs and settles with 15 to 35 us. From 90
* to 100 us the offset still moved by up to 0.017 mV (ss_cold), so it is some 0.06 mV short of
* settled; it is printed, and no row holds it.
tran 100n 100u
let idd = -i(vdda)
let ir = v(VDDA) - v(xana.xcore.S2)
wrdata static.txt v(VREF) v(xana.VSEL) v(CHOP) v(EN) idd ir

* CHOP CLOCKED
* The clock runs from t = 0, before EN rises; this tran starts again from power-down, with the
* same mismatch. It runs to 200 us plus four periods: at ss_cold and 1 MHz the ripple falls to
* 0.42 mV near 80 us, then rises as the loop settles (36 us) to 0.79 mV, 2% short at 204 us
* (seed 2). At the default reltol the ripple, mostly glitches a few ns wide at CHOP's edges, reads
* 4% to 29% high against 1e-4 and 1e-5 in the samples compared; 1e-4 tracks 1e-5 within 2% but takes 2.6
* to 2.9 times as long (doc/failures.md).
let chop_width = 0.5 / fchop - 2n
let chop_period = 1 / fchop
alter @vchop[pulse] = [ 0 $&chop_high 0 2n 2n $&chop_width $&chop_period ]
let chop_stop = 200u + 4 * chop_period
* The step cap: 20 ns at 1 MHz, where 50 ns read the edge glitches 13% low; 100 ns at 100 kHz,
* where it read the ripple within 1% of 20 ns in half the time (tt and ss_cold, seed 5).
let chop_step = 20n + 80n * (fchop lt 5e5)
tran $&chop_step $&chop_stop
let idd = -i(vdda)
let ir = v(VDDA) - v(xana.xcore.S2)
wrdata chop.txt v(VREF) v(xana.VSEL) v(CHOP) v(EN) idd ir
.endc
.end
