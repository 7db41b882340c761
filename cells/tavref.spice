* tavref: 1.20 V reference macro, test-access register and analog blocks
.subckt tavref VDDA VDDD VSS EN CHOP TRIM0 TRIM1 TRIM2 TRIM3 VREF VTEST TCK TDI TLD TRST_N TDO

* TEST-ACCESS REGISTER
* tavref_tar runs in Icarus through d_cosim; the deck gives the model line, because $ROOT is
* expanded only there:
*   .model tavref_tar d_cosim simulation="ivlng" sim_args=["$ROOT/build/tavref_tar.vvp"] delay=500p
* Pins follow the module's ports in order, inputs then outputs, each vector MSB first.
* d_cosim simulates no supply current: the register's VDDD leakage is not in this netlist.
ain [TCK TDI TLD TRST_N TRIM3 TRIM2 TRIM1 TRIM0]
+ [TCK_IN TDI_IN TLD_IN TRST_N_IN TRIM3_IN TRIM2_IN TRIM1_IN TRIM0_IN] tavref_input
atar [TCK_IN TDI_IN TLD_IN TRST_N_IN TRIM3_IN TRIM2_IN TRIM1_IN TRIM0_IN]
+ [TDO_OUT C3_OUT C2_OUT C1_OUT C0_OUT SVD_OUT SPTAT_OUT SVREF_OUT FSTART_OUT] tavref_tar
aout [TDO_OUT C3_OUT C2_OUT C1_OUT C0_OUT SVD_OUT SPTAT_OUT SVREF_OUT FSTART_OUT]
+ [TDO_DRIVE C3_DRIVE C2_DRIVE C1_DRIVE C0_DRIVE SVD_DRIVE SPTAT_DRIVE SVREF_DRIVE FSTART_DRIVE]
+ tavref_output

* One threshold at half VDDD: a band between two thresholds reads as x, and 0 to x is a
* rising edge in Verilog, so a slow TCK edge would clock twice.
.model tavref_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
* Output edges of a small standard cell; the delay to them is the model line's 500 ps.
.model tavref_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=300p
+ t_fall=300p

* OUTPUT DRIVERS
* Each register output stands for a standard cell of about 2 kohm driving its wire.
xrtdo TDO_DRIVE TDO VSS sky130_fd_pr__res_high_po w=0.69 l=3
xrc3 C3_DRIVE C3 VSS sky130_fd_pr__res_high_po w=0.69 l=3
xrc2 C2_DRIVE C2 VSS sky130_fd_pr__res_high_po w=0.69 l=3
xrc1 C1_DRIVE C1 VSS sky130_fd_pr__res_high_po w=0.69 l=3
xrc0 C0_DRIVE C0 VSS sky130_fd_pr__res_high_po w=0.69 l=3
xrsvd SVD_DRIVE SVD VSS sky130_fd_pr__res_high_po w=0.69 l=3
xrsptat SPTAT_DRIVE SPTAT VSS sky130_fd_pr__res_high_po w=0.69 l=3
xrsvref SVREF_DRIVE SVREF VSS sky130_fd_pr__res_high_po w=0.69 l=3
xrfstart FSTART_DRIVE FSTART VSS sky130_fd_pr__res_high_po w=0.69 l=3

* ANALOG BLOCKS
xana VDDA VSS EN CHOP FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST tavref_analog

* WIRE LOADS (estimates, not extracted)
* Register outputs run across the macro to the tree, the mux and the start-up; pins to the edge.
cw_c0 C0 VSS 50f
cw_c1 C1 VSS 50f
cw_c2 C2 VSS 50f
cw_c3 C3 VSS 50f
cw_svd SVD VSS 50f
cw_sptat SPTAT VSS 50f
cw_svref SVREF VSS 50f
cw_fstart FSTART VSS 50f
cw_tdo TDO VSS 50f
cw_en EN VSS 50f
cw_chop CHOP VSS 50f
cw_tck TCK VSS 20f
cw_tdi TDI VSS 20f
cw_tld TLD VSS 20f
cw_trst TRST_N VSS 20f
cw_trim0 TRIM0 VSS 20f
cw_trim1 TRIM1 VSS 20f
cw_trim2 TRIM2 VSS 20f
cw_trim3 TRIM3 VSS 20f
cw_vddd VDDD VSS 100f
.ends tavref
