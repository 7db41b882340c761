* tavref_analog: the reference's analog blocks, wired
.subckt tavref_analog VDDA VSS EN CHOP FSTART C0 C1 C2 C3 SVD SPTAT SVREF VREF VTEST
xcore VDDA VSS G D1 D2 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VD VPTAT tavref_core
xbias VDDA VSS G D1 D2 NG VC T15 VPTAT IB CR ENB tavref_bias
xstart VDDA VSS EN FSTART G NG CR READY ENB tavref_start
xtrim VDDA VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 C0 C1 C2 C3 VSEL tavref_trim
xbuf VDDA VSS EN CHOP READY IB VSEL VREF VREF tavref_buf
xtmux VDDA VSS EN SVD SPTAT SVREF VD VPTAT VREF VTEST tavref_tmux

* WIRE LOADS (estimates, not extracted)
* VSEL runs from the tree to the buffer, READY from the start-up to the buffer; VREF and VTEST
* run to the macro's pins.
cw_vsel VSEL VSS 20f
cw_enb ENB VSS 15f
cw_vref VREF VSS 80f
cw_vtest VTEST VSS 80f
.ends tavref_analog
