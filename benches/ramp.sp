tavref ramp: V_REF after VDDA crosses 1.7 V on a ramp of {ramp_us} us, EN high, 5 pF load
.include cells/tavref_analog.spice

* SOLVER
* KLU gives the figures of ngspice's default solver within its tolerance; at tt it ran the top,
* supply, tmux and brownout decks 45, 15, 15 and 18% faster.
.option klu

* SUPPLIES AND PINS
* EN is tied high to VDDD, so it ramps with the supplies.
vdda VDDA 0 pwl(0 0 {ramp_us*1u} {vdd})
vddd en_drv 0 pwl(0 0 {ramp_us*1u} {vddd})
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
vc3 c3_drv 0 pwl(0 0 {ramp_us*1u} {vddd})
rc3 c3_drv C3 1k
vsd sd_drv 0 0
rsd sd_drv SVD 1k
vsp sp_drv 0 0
rsp sp_drv SPTAT 1k
vsr sr_drv 0 0
rsr sr_drv SVREF 1k

* MACRO AND LOADS
.csparam tend={ramp_us*1u+30u}
.csparam tlast={ramp_us*1u+29u}

xana VDDA 0 EN CHOP FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
rtest VTEST 0 10meg

* MS SENSE UNIT
* A twin of the start-up's source unit KS into a 0 V source gives its R at this corner and
* temperature; MS's current is V(KS) over it. The twin draws its own mismatch, a few percent.
vks KD 0 1m
xks KD KT 0 sky130_fd_pr__res_high_po w=0.69 l=1
vkt KT 0 0

.control
set num_threads=1
save v(VREF) v(VDDA) v(xana.xcore.S2) v(xana.xstart.KS) v(KD) vkt#branch
tran 10n $&tend 0 50n
let ir = v(VDDA) - v(xana.xcore.S2)
let rks = v(KD) / abs(i(vkt))
let ims = v(xana.xstart.KS) / rks
wrdata ramp.txt v(VREF) v(VDDA) ir
* V(KS) is averaged with its sign over the last microsecond: KS settles far faster than a
* time step, and the trapezoidal rule rings on it, tens of uV up and down on alternate steps.
meas tran ms_a avg ims from=$&tlast to=$&tend
let ms_na = abs(ms_a) * 1e9
echo "ms_na = $&ms_na"
.endc
.end
