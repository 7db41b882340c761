* tavref_analog: the reference's analog blocks, wired
.subckt tavref_analog VDDA VSS EN CHOP FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST
xcore VDDA VSS G D1 D2 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VD VPTAT tavref_core
xbias VDDA VSS G D1 D2 NG VC T15 VPTAT IB CR ENB tavref_bias
xstart VDDA VSS EN FSTART G NG CR READY ENB tavref_start
xtrim VDDA VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 C0 C1 C2 C3 VSEL tavref_trim
xbuf VDDA VSS EN CHOP READY IB VSEL VREF VREF tavref_buf
xtmux VDDA VSS EN SVD SPTAT SVREF VD VPTAT VREF VTEST tavref_tmux

* WIRE LOADS BETWEEN BLOCKS (estimates, not extracted)
* G and NG run from the core to the bias block and the start-up; IB and READY to the buffer, CR
* and ENB between the bias block and the start-up; VSEL from the tree to the buffer; VREF and
* VTEST to the macro's pins.
cw_g G VSS 20f
cw_ng NG VSS 30f
cw_ib IB VSS 30f
cw_cr CR VSS 20f
cw_ready READY VSS 20f
cw_enb ENB VSS 15f
cw_vsel VSEL VSS 20f
cw_vref VREF VSS 80f
cw_vtest VTEST VSS 80f
* taps from the string to the tree's first level
cw_t0 T0 VSS 5f
cw_t1 T1 VSS 5f
cw_t2 T2 VSS 5f
cw_t3 T3 VSS 5f
cw_t4 T4 VSS 5f
cw_t5 T5 VSS 5f
cw_t6 T6 VSS 5f
cw_t7 T7 VSS 5f
cw_t8 T8 VSS 5f
cw_t9 T9 VSS 5f
cw_t10 T10 VSS 5f
cw_t11 T11 VSS 5f
cw_t12 T12 VSS 5f
cw_t13 T13 VSS 5f
cw_t14 T14 VSS 5f
cw_t15 T15 VSS 5f
* VD and VPTAT from the core to the test mux
cw_vd VD VSS 10f
cw_vptat VPTAT VSS 10f
.ends tavref_analog
