* ==========================================================================
* channel_hints.spice
* Operating-point hints for the channel benches
* ==========================================================================

* The wells sit a few mV below VDDA. Without these hints the solver can
* land on a state with forward-biased wells, which no power-up reaches, or
* on a spurious solution of the res_xhigh_po model with a resistor node
* near -1e12 V. The hints move only the solver's first guess.

* ---------------------------------------------------------------- wells
.nodeset v(xdut.ba)={vdd - 0.01} v(xdut.bb)={vdd - 0.01}
+ v(xdut.xta.pa)={vdd - 0.01} v(xdut.xta.pb)={vdd - 0.01}
+ v(xdut.xdd.wp)={vdd - 0.01} v(xdut.xdd.wn)={vdd - 0.01}
+ v(xdut.xdd.pp)={vdd - 0.01} v(xdut.xdd.pn)={vdd - 0.01}

* ---------------------------------------------------------------- signal nodes
.nodeset v(xdut.z)={vdd/2} v(xdut.zref)={vdd/2} v(xdut.s)={vdd/2} v(out)={vdd/2}

* ---------------------------------------------------------------- resistor nodes
.nodeset v(xdut.xta.sa)={vdd - 0.03} v(xdut.xta.sb)={vdd - 0.03}
+ v(xdut.xta.sr)={vdd - 0.03} v(xdut.xta.sn)={vdd - 0.03}
+ v(xdut.xdd.sdp)={vdd - 0.05} v(xdut.xdd.sdn)={vdd - 0.05}
+ v(xdut.xdd.sr)={vdd - 0.05} v(xdut.xdd.hd)={vdd - 0.03}
