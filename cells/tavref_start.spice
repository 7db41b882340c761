* tavref_start: current-sensed start-up and the core's power-down switches
.subckt tavref_start VDDA VSS EN FSTART G NG VC

* LOCAL INVERTERS
* L 0.5 throughout the logic: an off PMOS at L 0.15 leaks some 45 nA at ff_hot.
xienp ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xienn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xifp FSB FSTART VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xifn FSB FSTART VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN
* G to VDDA turns every copy off; NG to VSS stops the NMOS mirror. Each switch holds its node
* against junction leakage only, so 2/0.5 is ample.
xmpg G EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmng NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KICK
* MS pulls the cascode gates VC to VSS: the cascodes conduct at once, and G follows through
* the bias block's 80 kohm Rx, which sets the kick to 20 uA at first. G carries about 25 pF of
* pair and copy gates and must fall 0.8 V within 2 us. A diode-connected NMOS in this path
* would stop the kick near its threshold, above G's working point at ss_cold (0.5 V).
* MS is 0.42/2, weak enough that VC's step stays slow and couples less into N2 and NG.
xms VC X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE
* X is pulled up by three long PMOS in series while EN is high (0.18 uA at tt, 0.24 uA at ff_hot)
* and pulled down by a copy of the lower mirror device on NG, which sinks 2.1 uA once the core
* runs: ten times the pull-up at every corner.
xmpu1 U1 ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu2 U2 ENB U1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu3 X ENB U2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xmxc clamps X low in power-down.
xmsn X NG VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmxc X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FORCE
* FSTART pulls VC low beside MS, and only while EN is high: FON = NOR(FSB, ENB). The switch is
* MS's twin, so a forced kick is no stronger than a normal one.
xmfp1 FN1 FSB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp2 FON ENB FN1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn1 FON FSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfn2 FON ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf VC FON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tavref_start
