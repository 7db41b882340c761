tavref brownout: V_REF after VDDA dips to {dip_v} V for {dip_us} us and returns, EN high, 5 pF load
.include cells/tavref_analog.spice

* SUPPLY AND PINS
* VDDA leaves the corner's level at 3 us with 0.5 us edges; EN and the code stay on VDDD.
vdda VDDA 0 pwl(0 {vdd} 3u {vdd} 3.5u {dip_v} {3.5u+dip_us*1u} {dip_v} {4u+dip_us*1u} {vdd})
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
.csparam tend={4u+dip_us*1u+15u}
xana VDDA 0 EN FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
rtest VTEST 0 10meg

.control
set num_threads=1
save v(VREF) v(VDDA) @m.xana.xbias.xmcs.msky130_fd_pr__pfet_01v8[id]
tran 5n $&tend
let icopy = abs(@m.xana.xbias.xmcs.msky130_fd_pr__pfet_01v8[id])
wrdata brownout.txt v(VREF) v(VDDA) icopy
.endc
.end
