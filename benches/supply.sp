tavref supply: VDDA current enabled, then VDDA and VDDD currents after EN falls with CHOP toggling, FSTART low and high
.include cells/tavref_analog.spice
.include flow/tavref_tar.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SOLVER
* KLU gives the figures of ngspice's default solver within its tolerance; at tt it ran the top,
* supply, tmux and brownout decks 45, 15, 15 and 18% faster.
.option klu

* SUPPLY AND PINS
* EN rises at 2 us and falls at 40 us; FSTART is low in the first run and high in the second.
* CHOP is low while EN is high (idd_on is the unchopped current) and runs at 1 MHz from 41 us to
* the end, as the SoC's clock may run through power-down. Its source stands for the SoC's driver:
* the bench measures only vdda and vddd, so the driver's own current is not counted.
* The register is held as the SoC holds it outside test: TRST_N, TCK, TDI and TLD low, the
* fuses on TRIM with code 8, so C and the selects come from its gates. FSTART is driven from
* the bench to stand for a register left at random.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ven en_drv 0 pwl(0 0 2u 0 2.0002u {vddd} 40u {vddd} 40.0002u 0)
ren en_drv EN 1k
vfs fs_drv 0 0
rfs fs_drv FSTART 1k
vchop chop_drv 0 pulse(0 {vddd} 41u 2n 2n 498n 1u)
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
cw_chop CHOP 0 50f
.csparam fs_high={vddd}
.csparam chop_mid={vddd/2}

.control
set num_threads=1
save i(vdda) i(vddd) v(VREF) v(VDDA) v(xana.xcore.S2) v(CHOP)
* A 100 ns step limit, not 10 ns: the register's cells make each point eight times dearer. With
* CHOP toggling at ff_hot, 10 ns gave 3.69 nA on VDDA in power-down against 3.81 nA here, and
* the same VDDD current: the sum moved by 0.8%.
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
* POWER-DOWN WINDOW
* 60.75 to 84.75 us: 24 whole CHOP periods, from 20.75 us after EN falls. VDDA's current still
* falls slowly there (5.5 nA in the first period to 2.9 nA in the last at ff_hot), so the average
* lies above the settled current. Each end lies in CHOP's low phase, 250 ns from an edge, so the
* charge that CHOP's edges couple into the rails cancels over the window and no edge is cut.
* Without CHOP's 24 rising edges in the window its figures are not printed, and the row fails.
meas tran chop_rise0 when v(CHOP)=$&chop_mid rise=24 from=60.75u to=84.75u
meas tran idd_off0 avg i(vdda) from=60.75u to=84.75u
meas tran iddd_off0 avg i(vddd) from=60.75u to=84.75u
let idd_off_vdda_fs0_na = -idd_off0 * 1e9
let idd_off_vddd_fs0_na = -iddd_off0 * 1e9
if chop_rise0 > 0
  echo "idd_off_vdda_fs0_na = $&idd_off_vdda_fs0_na"
  echo "idd_off_vddd_fs0_na = $&idd_off_vddd_fs0_na"
else
  echo "CHOP not toggling in the power-down window (FSTART low)"
end

alter vfs dc = $&fs_high
tran 100n 85u
meas tran chop_rise1 when v(CHOP)=$&chop_mid rise=24 from=60.75u to=84.75u
meas tran idd_off1 avg i(vdda) from=60.75u to=84.75u
meas tran iddd_off1 avg i(vddd) from=60.75u to=84.75u
let idd_off_vdda_fs1_na = -idd_off1 * 1e9
let idd_off_vddd_fs1_na = -iddd_off1 * 1e9
if chop_rise1 > 0
  echo "idd_off_vdda_fs1_na = $&idd_off_vdda_fs1_na"
  echo "idd_off_vddd_fs1_na = $&idd_off_vddd_fs1_na"
else
  echo "CHOP not toggling in the power-down window (FSTART high)"
end
.endc
.end
