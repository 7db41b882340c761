tavref buf_pm: loop gain of the output buffer's follower loop, codes 0 and 15, test pin off and on VREF, both static chopper phases
.include cells/tavref_core.spice
.include cells/tavref_bias.spice
.include cells/tavref_start.spice
.include cells/tavref_trim.spice
.include cells/tavref_buf.spice
.include cells/tavref_tmux.spice

* SUPPLY AND PINS
vdda VDDA 0 {vdd}
ven en_drv 0 {vddd}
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
vc3 c3_drv 0 0
rc3 c3_drv C3 1k
* SVREF is low for the 5 pF cases, where the mux's off switches load VREF with their junctions,
* and high for the cases with a tester on VTEST.
vsd sd_drv 0 0
rsd sd_drv SVD 1k
vsp sp_drv 0 0
rsp sp_drv SPTAT 1k
vsr sr_drv 0 0
rsr sr_drv SVREF 1k

* NEIGHBOURS
xcore VDDA 0 G D1 D2 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VD VPTAT tavref_core
xbias VDDA 0 G D1 D2 NG VC T15 VPTAT IB CR ENB tavref_bias
xstart VDDA 0 EN FSTART G NG CR READY ENB tavref_start
xtrim VDDA 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 C0 C1 C2 C3 VSEL tavref_trim
xtmux VDDA 0 EN SVD SPTAT SVREF VD VPTAT VREF VTEST tavref_tmux

* BUFFER, LOOP BROKEN AT ITS OUTPUT
* Middlebrook's double injection at the buffer's output pin DRV: vloop carries the DC path from
* DRV to the VREF net (FB, the loads, the test mux), so the operating point is the follower's
* own; one run injects its voltage, the other injects iinj into DRV. Every path from the output
* back to the buffer's inputs passes here. Broken at FB, the loop gain also held a second path:
* at ff_hot, code 15, the test mux's off switches carry 9e-10 of VREF to VD and through the
* string to VSEL, and closed through the integrator's DC gain that path turned the loop gain's
* sign below 0.3 Hz. From 100 kHz to 5 MHz the two breaks agree within 0.001 dB and 0.01 deg.
* vbuf reads the buffer's own supply current.
vbuf VDDA VDDB 0
xbuf VDDB 0 EN CHOP READY IB VSEL VREF DRV tavref_buf
vloop VREF DRV dc 0 ac 1
iinj 0 DRV dc 0 ac 0

* LOADS
* A tester's pin and cable on VTEST: 10 Mohm in parallel with 100 pF.
cload VREF 0 5p
rtest VTEST 0 10meg
ctest VTEST 0 100p

* WIRE LOADS BETWEEN BLOCKS (estimates, not extracted), as in tavref_analog
cw_g G 0 20f
cw_ng NG 0 30f
cw_ib IB 0 30f
cw_cr CR 0 20f
cw_ready READY 0 20f
cw_enb ENB 0 15f
cw_vsel VSEL 0 20f
cw_vref VREF 0 80f
cw_vtest VTEST 0 80f
cw_t0 T0 0 5f
cw_t1 T1 0 5f
cw_t2 T2 0 5f
cw_t3 T3 0 5f
cw_t4 T4 0 5f
cw_t5 T5 0 5f
cw_t6 T6 0 5f
cw_t7 T7 0 5f
cw_t8 T8 0 5f
cw_t9 T9 0 5f
cw_t10 T10 0 5f
cw_t11 T11 0 5f
cw_t12 T12 0 5f
cw_t13 T13 0 5f
cw_t14 T14 0 5f
cw_t15 T15 0 5f
cw_vd VD 0 10f
cw_vptat VPTAT 0 10f

* OPERATING POINT
* The seeds of Newton's operating point, as in running.inc, named from this deck's own instances
* of the blocks; the control section sets them to the state that a transient op finds.
* Newton stops within reltol of each node: from 1e-6 down the margins move by under 0.01 deg.
.option reltol=1e-6
.param ns_g={vdd < 1.75 ? 0.499 : vdd < 1.85 ? 0.694 : 0.872}
.nodeset v(G)={ns_g}
.param ns_vc={vdd < 1.75 ? 0.434 : vdd < 1.85 ? 0.609 : 0.771}
.nodeset v(VC)={ns_vc}
.param ns_ng={vdd < 1.75 ? 0.818 : vdd < 1.85 ? 0.828 : 0.844}
.nodeset v(NG)={ns_ng}
.param ns_d1={vdd < 1.75 ? 1.540 : vdd < 1.85 ? 1.595 : 1.658}
.nodeset v(D1)={ns_d1}
.param ns_d2={vdd < 1.75 ? 1.477 : vdd < 1.85 ? 1.516 : 1.570}
.nodeset v(D2)={ns_d2}
.param ns_ib={vdd < 1.75 ? 1.043 : vdd < 1.85 ? 1.093 : 1.140}
.nodeset v(IB)={ns_ib}
.param ns_cr={vdd < 1.75 ? 1.672 : vdd < 1.85 ? 1.764 : 1.854}
.nodeset v(CR)={ns_cr}
.param ns_ready={vdd < 1.75 ? 1.700 : vdd < 1.85 ? 1.800 : 1.900}
.nodeset v(READY)={ns_ready}
.param ns_n2={vdd < 1.75 ? 0.961 : vdd < 1.85 ? 1.013 : 1.064}
.nodeset v(xbias.N2)={ns_n2}
.param ns_x1={vdd < 1.75 ? 0.279 : vdd < 1.85 ? 0.368 : 0.446}
.nodeset v(xbias.X1)={ns_x1}
.param ns_x2={vdd < 1.75 ? 0.281 : vdd < 1.85 ? 0.369 : 0.446}
.nodeset v(xbias.X2)={ns_x2}
.param ns_s1={vdd < 1.75 ? 0.137 : vdd < 1.85 ? 0.177 : 0.211}
.nodeset v(xbias.S1)={ns_s1}
.param ns_s2n={vdd < 1.75 ? 0.137 : vdd < 1.85 ? 0.177 : 0.211}
.nodeset v(xbias.S2N)={ns_s2n}
.param ns_p3={vdd < 1.75 ? 1.542 : vdd < 1.85 ? 1.597 : 1.659}
.nodeset v(xbias.P3)={ns_p3}
.param ns_p4={vdd < 1.75 ? 1.540 : vdd < 1.85 ? 1.594 : 1.657}
.nodeset v(xbias.P4)={ns_p4}
.param ns_p5={vdd < 1.75 ? 1.541 : vdd < 1.85 ? 1.596 : 1.659}
.nodeset v(xbias.P5)={ns_p5}
.param ns_cs={vdd < 1.75 ? 1.675 : vdd < 1.85 ? 1.767 : 1.859}
.nodeset v(xbias.CS)={ns_cs}
.param ns_nb={vdd < 1.75 ? 0.734 : vdd < 1.85 ? 0.694 : 0.664}
.nodeset v(xbuf.NB)={ns_nb}
.param ns_vbp={vdd < 1.75 ? 0.342 : vdd < 1.85 ? 0.475 : 0.595}
.nodeset v(xbuf.VBP)={ns_vbp}
.param ns_vcp={vdd < 1.75 ? 0.199 : vdd < 1.85 ? 0.284 : 0.363}
.nodeset v(xbuf.VCP)={ns_vcp}
.param ns_out1={vdd < 1.75 ? 0.637 : vdd < 1.85 ? 0.878 : 1.096}
.nodeset v(xbuf.OUT1)={ns_out1}
.param ns_mirror={vdd < 1.75 ? 0.856 : vdd < 1.85 ? 0.882 : 0.920}
.nodeset v(xbuf.MIRROR)={ns_mirror}
.param ns_load1={vdd < 1.75 ? 0.353 : vdd < 1.85 ? 0.441 : 0.517}
.nodeset v(xbuf.LOAD1)={ns_load1}
.param ns_load2={vdd < 1.75 ? 0.354 : vdd < 1.85 ? 0.441 : 0.516}
.nodeset v(xbuf.LOAD2)={ns_load2}
.param ns_fold1={vdd < 1.75 ? 1.381 : vdd < 1.85 ? 1.375 : 1.381}
.nodeset v(xbuf.FOLD1)={ns_fold1}
.param ns_fold2={vdd < 1.75 ? 1.381 : vdd < 1.85 ? 1.375 : 1.380}
.nodeset v(xbuf.FOLD2)={ns_fold2}
.param ns_tail={vdd < 1.75 ? 0.486 : vdd < 1.85 ? 0.536 : 0.571}
.nodeset v(xbuf.TAIL)={ns_tail}
.param ns_nt={vdd < 1.75 ? 0.729 : vdd < 1.85 ? 0.691 : 0.662}
.nodeset v(xbuf.NT)={ns_nt}
.param ns_vddt={vdd}
.nodeset v(xtrim.VDDT)={ns_vddt}
.param ns_int={vdd < 1.75 ? 0.811 : vdd < 1.85 ? 1.045 : 1.257}
.nodeset v(xbuf.INT)={ns_int}
.param ns_vi={vdd < 1.75 ? 0.810 : vdd < 1.85 ? 1.042 : 1.252}
.nodeset v(xbuf.VI)={ns_vi}
.param ns_x3={vdd < 1.75 ? 0.812 : vdd < 1.85 ? 1.045 : 1.257}
.nodeset v(xbuf.X3)={ns_x3}
.param ns_d3a={vdd < 1.75 ? 0.804 : vdd < 1.85 ? 1.037 : 1.248}
.nodeset v(xbuf.D3A)={ns_d3a}
.param ns_d3b={vdd < 1.75 ? 0.806 : vdd < 1.85 ? 1.040 : 1.253}
.nodeset v(xbuf.D3B)={ns_d3b}
.param ns_l3a={vdd < 1.75 ? 0.818 : vdd < 1.85 ? 1.051 : 1.261}
.nodeset v(xbuf.L3A)={ns_l3a}
.param ns_l3b={vdd < 1.75 ? 0.816 : vdd < 1.85 ? 1.047 : 1.257}
.nodeset v(xbuf.L3B)={ns_l3b}
.param ns_t3={vdd < 1.75 ? 0.493 : vdd < 1.85 ? 0.549 : 0.589}
.nodeset v(xbuf.T3)={ns_t3}
.param ns_t4={vdd < 1.75 ? 0.185 : vdd < 1.85 ? 0.430 : 0.649}
.nodeset v(xbuf.T4)={ns_t4}
* The test pin sits at VREF with the VREF channel on, near 0 V with it off: Newton from 0 V
* failed on the channel's change at ss_cold.
.param ns_vtest=0
.nodeset v(VTEST)={ns_vtest}
* The chopper phase logic's NOR pairs latch on each other: left at 0 V, they failed Newton at
* ss_cold. Their seeds hold phase 1 (CHOP low); ph2 swaps each pair for phase 2.
.param ph2=0
.param ns_nor_n1={vdd}
.nodeset v(xbuf.N1)={ph2 > 0.5 ? ns_nor_n2 : ns_nor_n1}
.param ns_nor_n2=0
.nodeset v(xbuf.N2)={ph2 > 0.5 ? ns_nor_n1 : ns_nor_n2}
.param ns_nor_r1={vdd}
.nodeset v(xbuf.R1)={ph2 > 0.5 ? ns_nor_r2 : ns_nor_r1}
.param ns_nor_r2=0
.nodeset v(xbuf.R2)={ph2 > 0.5 ? ns_nor_r1 : ns_nor_r2}

.control
set num_threads=1
let high = @ven[dc]

* PAIR V_DSSAT
* The largest V_DSsat of xmpair1 and xmpair2 at codes 0 and 15: 81.57 mV (xmpair2, ff_hot,
* code 15), against 63.3 mV at tt and 45.0 mV at ss_cold. Read from the devices' own vdsat in
* this bench's operating points at commit 5428997, run at tt, ss_cold and ff_hot. The margins
* below are V_DS from the buffer's labelled nodes less this figure.
let pair_vdsat = 0.0816

* Each figure stands only where the operating point has the core running (its I*R,
* V(VDDA) - V(S2), within 50% of its PTAT nominal) and the ripple reduction loop settled
* (INT within 50 mV of X3, VREF within 1 mV of VSEL), so a zero-current solution or a railed
* integrator writes no loop gain and the bench fails.
foreach code 0 15

  * OPERATING POINT
  * A transient op with Newton and stepping off finds the running state at this code, phase 1,
  * test channel off, as a wake reaches it; the seeds above are then set to it, and the four
  * cases' ops and those of their ac analyses converge by Newton from them. A Newton that
  * fails hands its last iterate to the transient op that follows: with the ripple loop's nodes
  * unseeded every op here failed Newton, and at code 0 the transient op then left INT 0.64 V
  * above X3 and VREF 5.2 mV below VSEL, a loop gain with no integrator. Code 15 gets its own
  * transient op: from code 0's state, 137 mV away, Newton fell back at ss_cold and fs_cold even
  * before the ripple loop.
  reset
  optran 0 0 0 1u 100u 0
  alter vc0 dc = $code / 15 * const.high
  alter vc1 dc = $code / 15 * const.high
  alter vc2 dc = $code / 15 * const.high
  alter vc3 dc = $code / 15 * const.high
  op
  foreach node G VC NG D1 D2 IB CR READY
    let seed = v($node)
    alterparam ns_$node = $&seed
  end
  foreach node N2 X1 X2 S1 S2N P3 P4 P5 CS
    let seed = v(xbias.$node)
    alterparam ns_$node = $&seed
  end
  foreach node NB VBP VCP OUT1 MIRROR LOAD1 LOAD2 FOLD1 FOLD2 TAIL NT INT VI X3 D3A D3B L3A L3B T3 T4
    let seed = v(xbuf.$node)
    alterparam ns_$node = $&seed
  end
  foreach node N1 N2 R1 R2
    let seed = v(xbuf.$node)
    alterparam ns_nor_$node = $&seed
  end
  let seed = v(xtrim.VDDT)
  alterparam ns_vddt = $&seed
  let seed = v(VREF)
  set vref_seed = "$&seed"

  * Phase 1 (CHOP low) is the static mode of every other bench; phase 2 swaps the choppers.
  * Each case sets its own seeds: the NOR pairs swap in phase 2, and VTEST sits at VREF with the
  * VREF channel on.
  foreach phase 1 2
    foreach channel 0 1
      let swap = $phase - 1
      alterparam ph2 = $&swap
      if $channel = 1
        alterparam ns_vtest = $vref_seed
      else
        alterparam ns_vtest = 0
      end
      reset
      optran 1 0 0 1u 100u 0
      alter vchop dc = ($phase - 1) * const.high
      alter vsr dc = $channel * const.high
      alter vc0 dc = $code / 15 * const.high
      alter vc1 dc = $code / 15 * const.high
      alter vc2 dc = $code / 15 * const.high
      alter vc3 dc = $code / 15 * const.high
      if $phase = 1
        set ph = ""
      else
        set ph = "ph2_"
      end
      if $channel = 1
        set case = "test_$ph"
      else
        set case = "$ph"
      end
      op
      let irnom = 84.4m * (@rtest[temp] + 273.15) / 300.15
      let ir = v(VDDA) - v(xcore.S2)
      if ir < 0.5 * irnom | ir > 1.5 * irnom
        echo "core not running at code {$code}: I*R = $&ir"
        quit
      end

      * RIPPLE LOOP STATE
      let int_x3 = (v(xbuf.INT) - v(xbuf.X3)) * 1e3
      let vref_vsel = (v(VREF) - v(VSEL)) * 1e3
      echo "rrl_int_x3_{$case}c{$code}_mv = $&int_x3"
      echo "vref_vsel_{$case}c{$code}_mv = $&vref_vsel"
      if abs(int_x3) > 50 | abs(vref_vsel) > 1
        echo "ripple loop not settled at code {$code}, case {$case}"
        quit
      end

      * PAIR HEADROOM AND TEST PIN ERROR
      if $channel = 0
        let margin_in = v(xbuf.FOLD1) - v(xbuf.TAIL) - pair_vdsat
        let margin_fb = v(xbuf.FOLD2) - v(xbuf.TAIL) - pair_vdsat
        let ibuf = i(vbuf) * 1e6
        echo "pair_margin_{$case}c{$code}_v = $&margin_in"
        echo "pair_margin_fb_{$case}c{$code}_v = $&margin_fb"
        echo "ibuf_ua = $&ibuf"
      else
        let vtest_err = (v(VTEST) - v(VREF)) * 1e3
        echo "vtest_err_{$ph}c{$code}_mv = $&vtest_err"
      end

      * LOOP GAIN
      * The sweep starts at 1 mHz, below the leak of the ripple loop's integrator, where the
      * loop gain's phase has come back from the band near -180 deg that the main loop's
      * dominant pole and the integrator make between them.
      alter vloop acmag = 1
      alter iinj acmag = 0
      ac dec 40 1m 1g
      let tv = -v(DRV) / v(VREF)
      set voltage = "$curplot"
      alter vloop acmag = 0
      alter iinj acmag = 1
      ac dec 40 1m 1g
      let ia = -i(vloop)
      let ti = (1 - ia) / ia
      let lg = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
      wrdata loop_{$case}c{$code}.txt lg
      destroy {$voltage}
      destroy
    end
  end
end
.endc
.end
