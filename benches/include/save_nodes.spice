* SAVED NODES
.save i(vsense) i(vvdd) i(vvddh) i(vquiet) v(iout) v(vddh) v(vdd) v(xdut.vddf) v(xdut.core_out) v(xdut.core_dump)
+ v(xdut.xprot.mid) v(xdut.xprot.dmid) v(xdut.vgh) v(xdut.xprot.vsh) v(xdut.ibg)
+ v(xdut.xprot.vpm) v(xdut.xprot.vpc) v(xdut.xprot.pc) v(xdut.xprot.ibm)
+ v(xdut.xprot.hr) v(xdut.vbn) v(xdut.vbc)
+ v(xdut.vgo) v(xdut.vgr) v(xdut.xsrc.mir) v(xdut.xsrc.smid) v(xdut.xsrc.dmid) v(xdut.xsrc.omid)
+ v(xdut.xsrc.shield_gate) v(xdut.xsrc.cascode_gate) v(xdut.xpol.pol_n) v(xdut.xpol.pol_b)
