* Running state of tavref_analog (instance xana) for the decks' first operating point.
* Newton from zero fails on this macro, and so do gmin and source stepping; failed source
* stepping leaves 1 pS from every node to ground in ngspice's matrix for the rest of the run
* (V_REF 0.08 mV low). These nodesets name the running state of the bias and buffer nodes at tt,
* ss_cold and ff_hot, picked by the corner's supply (1.8, 1.7, 1.9 V), from a 300 us transient op
* of the psrr deck at each corner (commit 8542b98). Elsewhere (the crossings) Newton may miss and
* the deck's op falls back to its 100 us transient op with no stepping, which reaches the state
* that a wake reaches. The tree's well rail VDDT is seeded at VDDA: left at 0 V, it starts Newton
* with every tap's junction into it forward-biased.
.nodeset v(xana.G)={vdd < 1.75 ? 0.499 : vdd < 1.85 ? 0.694 : 0.872}
.nodeset v(xana.VC)={vdd < 1.75 ? 0.434 : vdd < 1.85 ? 0.609 : 0.771}
.nodeset v(xana.NG)={vdd < 1.75 ? 0.818 : vdd < 1.85 ? 0.828 : 0.844}
.nodeset v(xana.D1)={vdd < 1.75 ? 1.540 : vdd < 1.85 ? 1.595 : 1.658}
.nodeset v(xana.D2)={vdd < 1.75 ? 1.477 : vdd < 1.85 ? 1.516 : 1.570}
.nodeset v(xana.IB)={vdd < 1.75 ? 1.043 : vdd < 1.85 ? 1.093 : 1.140}
.nodeset v(xana.CR)={vdd < 1.75 ? 1.672 : vdd < 1.85 ? 1.764 : 1.854}
.nodeset v(xana.READY)={vdd < 1.75 ? 1.700 : vdd < 1.85 ? 1.800 : 1.900}
.nodeset v(xana.xbias.N2)={vdd < 1.75 ? 0.961 : vdd < 1.85 ? 1.013 : 1.064}
.nodeset v(xana.xbias.X1)={vdd < 1.75 ? 0.279 : vdd < 1.85 ? 0.368 : 0.446}
.nodeset v(xana.xbias.X2)={vdd < 1.75 ? 0.281 : vdd < 1.85 ? 0.369 : 0.446}
.nodeset v(xana.xbias.S1)={vdd < 1.75 ? 0.137 : vdd < 1.85 ? 0.177 : 0.211}
.nodeset v(xana.xbias.S2N)={vdd < 1.75 ? 0.137 : vdd < 1.85 ? 0.177 : 0.211}
.nodeset v(xana.xbias.P3)={vdd < 1.75 ? 1.542 : vdd < 1.85 ? 1.597 : 1.659}
.nodeset v(xana.xbias.P4)={vdd < 1.75 ? 1.540 : vdd < 1.85 ? 1.594 : 1.657}
.nodeset v(xana.xbias.P5)={vdd < 1.75 ? 1.541 : vdd < 1.85 ? 1.596 : 1.659}
.nodeset v(xana.xbias.CS)={vdd < 1.75 ? 1.675 : vdd < 1.85 ? 1.767 : 1.859}
.nodeset v(xana.xbuf.NB)={vdd < 1.75 ? 0.734 : vdd < 1.85 ? 0.694 : 0.664}
.nodeset v(xana.xbuf.VBP)={vdd < 1.75 ? 0.342 : vdd < 1.85 ? 0.475 : 0.595}
.nodeset v(xana.xbuf.VCP)={vdd < 1.75 ? 0.199 : vdd < 1.85 ? 0.284 : 0.363}
.nodeset v(xana.xbuf.OUT1)={vdd < 1.75 ? 0.637 : vdd < 1.85 ? 0.878 : 1.096}
.nodeset v(xana.xbuf.MIRROR)={vdd < 1.75 ? 0.856 : vdd < 1.85 ? 0.882 : 0.920}
.nodeset v(xana.xbuf.LOAD1)={vdd < 1.75 ? 0.353 : vdd < 1.85 ? 0.441 : 0.517}
.nodeset v(xana.xbuf.LOAD2)={vdd < 1.75 ? 0.354 : vdd < 1.85 ? 0.441 : 0.516}
.nodeset v(xana.xbuf.FOLD1)={vdd < 1.75 ? 1.381 : vdd < 1.85 ? 1.375 : 1.381}
.nodeset v(xana.xbuf.FOLD2)={vdd < 1.75 ? 1.381 : vdd < 1.85 ? 1.375 : 1.380}
.nodeset v(xana.xbuf.TAIL)={vdd < 1.75 ? 0.486 : vdd < 1.85 ? 0.536 : 0.571}
.nodeset v(xana.xbuf.NT)={vdd < 1.75 ? 0.729 : vdd < 1.85 ? 0.691 : 0.662}
.nodeset v(xana.xtrim.VDDT)={vdd}
