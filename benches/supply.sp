tavref supply: VDDA current enabled, then VDDA and VDDD currents after EN falls, with FSTART low and high
.include cells/tavref_analog.spice
.include flow/tavref_tar.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND PINS
* EN rises at 2 us and falls at 40 us; FSTART is low in the first run and high in the second.
* The register is held as the SoC holds it outside test: TRST_N, TCK, TDI and TLD low, the
* fuses on TRIM with code 8, so C and the selects come from its gates. FSTART is driven from
* the bench to stand for a register left at random.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ven en_drv 0 pwl(0 0 2u 0 2.0002u {vddd} 40u {vddd} 40.0002u 0)
ren en_drv EN 1k
vfs fs_drv 0 0
rfs fs_drv FSTART 1k
vchop chop_drv 0 0
rchop chop_drv CHOP 1k
vtrim0 trim0_drv 0 0
rtrim0 trim0_drv TRIM0 1k
vtrim1 trim1_drv 0 0
rtrim1 trim1_drv TRIM1 1k
vtrim2 trim2_drv 0 0
rtrim2 trim2_drv TRIM2 1k
vtrim3 trim3_drv 0 {vddd}
rtrim3 trim3_drv TRIM3 1k
vtrst trst_drv 0 0
rtrst trst_drv TRST_N 1k
vtck tck_drv 0 0
rtck tck_drv TCK 1k
vtdi tdi_drv 0 0
rtdi tdi_drv TDI 1k
vtld tld_drv 0 0
rtld tld_drv TLD 1k

* MACRO AND LOADS
* Wire loads as estimated in the macro's netlist; the register's own FSTART output is loaded only.
xtar VDDD 0 TCK TDI TLD TRST_N TRIM3 TRIM2 TRIM1 TRIM0 TDO C3 C2 C1 C0 SVD SPTAT SVREF FSTART_TAR
+ tavref_tar
xana VDDA 0 EN CHOP FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog
cload VREF 0 5p
rtest VTEST 0 10meg
cw_c0 C0 0 50f
cw_c1 C1 0 50f
cw_c2 C2 0 50f
cw_c3 C3 0 50f
cw_svd SVD 0 50f
cw_sptat SPTAT 0 50f
cw_svref SVREF 0 50f
cw_fstart FSTART_TAR 0 50f
cw_tdo TDO 0 50f
cw_tck TCK 0 20f
cw_tdi TDI 0 20f
cw_tld TLD 0 20f
cw_trst TRST_N 0 20f
cw_trim0 TRIM0 0 20f
cw_trim1 TRIM1 0 20f
cw_trim2 TRIM2 0 20f
cw_trim3 TRIM3 0 20f
cw_vddd VDDD 0 100f
.csparam fs_high={vddd}

.control
set num_threads=1
save i(vdda) i(vddd) v(VREF) v(VDDA) v(xana.xcore.S2)
* A 100 ns step limit, not 10 ns: the register's cells make each point eight times dearer, and
* the idle averages moved by under 1.5% (ff_hot).
tran 100n 85u
let ir = v(VDDA) - v(xana.xcore.S2)
meas tran ir_on find ir at=35u
let irnom = 84.4m * (@rtest[temp] + 273.15) / 300.15
if ir_on > 0.5 * irnom & ir_on < 1.5 * irnom
  meas tran idd_on avg i(vdda) from=25u to=35u
  let idd_on_ua = -idd_on * 1e6
  echo "idd_on_ua = $&idd_on_ua"
else
  echo "core not running: I*R = $&ir_on"
end
meas tran idd_off0 avg i(vdda) from=60u to=85u
meas tran iddd_off0 avg i(vddd) from=60u to=85u
let idd_off_vdda_fs0_na = -idd_off0 * 1e9
let idd_off_vddd_fs0_na = -iddd_off0 * 1e9
echo "idd_off_vdda_fs0_na = $&idd_off_vdda_fs0_na"
echo "idd_off_vddd_fs0_na = $&idd_off_vddd_fs0_na"

alter vfs dc = $&fs_high
tran 100n 85u
meas tran idd_off1 avg i(vdda) from=60u to=85u
meas tran iddd_off1 avg i(vddd) from=60u to=85u
let idd_off_vdda_fs1_na = -idd_off1 * 1e9
let idd_off_vddd_fs1_na = -iddd_off1 * 1e9
echo "idd_off_vdda_fs1_na = $&idd_off_vdda_fs1_na"
echo "idd_off_vddd_fs1_na = $&idd_off_vddd_fs1_na"
.endc
.end
