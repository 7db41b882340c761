tavref tmux pin: VTEST against its selected input into a tester's 10 Mohm, the mux alone

* PRECISION
* The errors are tenths of a mV: at the default reltol Newton stops within about 1 mV.
.option reltol=1e-7 vntol=1e-9

* SUPPLY AND PINS
* EN and the selects come from VDDD logic, each through 1 kohm.
vdda VDDA 0 {vdd}
ven en_drv 0 {vddd}
ren en_drv EN 1k
vsvd sd_drv 0 0
rsd sd_drv SVD 1k
vsvptat sp_drv 0 0
rsp sp_drv SPTAT 1k
vsvref sr_drv 0 0
rsr sr_drv SVREF 1k

* INPUTS
* V_d is the core's junction on the string current, 1.82 uA at 27 C and PTAT (fed from a
* cascoded copy, so the junction's own 14 to 18 kohm is V_d's source resistance); VPTAT is the
* core's 10-unit load on a half copy of I_PTAT; VREF the buffer's output, a few ohms at DC.
bstr VDDA VD i = 1.82u * (temper + 273.15) / 300.15
xq1d 0 0 VD sky130_fd_pr__pnp_05v5_W0p68L0p68
bptat VDDA VPTAT i = 1.05u * (temper + 273.15) / 300.15
xp1 VPTAT p1 0 sky130_fd_pr__res_high_po w=0.69 l=48
xp2 p1 p2 0 sky130_fd_pr__res_high_po w=0.69 l=48
xp3 p2 p3 0 sky130_fd_pr__res_high_po w=0.69 l=48
xp4 p3 p4 0 sky130_fd_pr__res_high_po w=0.69 l=48
xp5 p4 p5 0 sky130_fd_pr__res_high_po w=0.69 l=48
xp6 p5 p6 0 sky130_fd_pr__res_high_po w=0.69 l=48
xp7 p6 p7 0 sky130_fd_pr__res_high_po w=0.69 l=48
xp8 p7 p8 0 sky130_fd_pr__res_high_po w=0.69 l=48
xp9 p8 p9 0 sky130_fd_pr__res_high_po w=0.69 l=48
xp10 p9 0 0 sky130_fd_pr__res_high_po w=0.69 l=48
vref VREF 0 1.2

* MUX AND TESTER
* A tester's pin and cable on VTEST: 10 Mohm in parallel with 100 pF.
xtmux VDDA 0 EN SVD SPTAT SVREF VD VPTAT VREF VTEST tavref_tmux
rtest VTEST 0 10meg
ctest VTEST 0 100p

.control
set num_threads=1
save v(VTEST) v(VD) v(VPTAT) v(VREF)
let high = @ven[dc]

* EACH CHANNEL
* The figure stands only where VTEST follows its input within 10 mV: with the channel open, the
* tester's 10 Mohm pulls the pin to 0 V.
foreach channel vd vptat vref
  alter vs$channel dc = const.high
  op
  let vin = v($channel)
  let err_mv = abs(v(VTEST) - vin) * 1e3
  echo "vin_{$channel}_v = $&vin"
  if err_mv < 10
    echo "vtest_err_mv = $&err_mv"
    echo "vtest_err_{$channel}_mv = $&err_mv"
  else
    echo "VTEST off its input on channel {$channel}: error $&err_mv mV"
  end
  alter vs$channel dc = 0
  destroy
end
.endc
.end
