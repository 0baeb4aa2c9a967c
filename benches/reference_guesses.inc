* Initial guesses for the DAC reference inside dactrimopamp_analog, for the
* benches that cannot include nodesets.inc; include after the last element.
.nodeset v(xdut.xamp.xamp.vu)={vdd-1.0} v(xdut.xamp.xamp.vr)={vdd-1.7}
.nodeset v(xdut.xamp.xamp.xref.mid)={vdd/2} v(xdut.xamp.xamp.xref.lo)={vdd/2-0.04}
.nodeset v(xdut.xamp.xamp.xref.csn)={vdd/2-0.95} v(xdut.xamp.xamp.xref.csp)={vdd/2+1.0}
.nodeset v(xdut.xamp.xamp.xref.dna)={vdd-1.4} v(xdut.xamp.xamp.xref.op)={1.0}
.nodeset v(xdut.xamp.xamp.xref.dpb)={1.15} v(xdut.xamp.xamp.xref.ir1)={vdd}
.nodeset v(xdut.xamp.xamp.xref.ir2)={vdd} v(xdut.xamp.xamp.xref.ir3)={vdd}
.nodeset v(xdut.xamp.xamp.xref.pla1)={vdd} v(xdut.xamp.xamp.xref.pla2)={vdd}
.nodeset v(xdut.xamp.xamp.xref.pla3)={vdd} v(xdut.xamp.xamp.xref.pla4)={vdd}
.nodeset v(xdut.xamp.xamp.xref.plb1)={vdd} v(xdut.xamp.xamp.xref.plb2)={vdd}
.nodeset v(xdut.xamp.xamp.xref.plb3)={vdd} v(xdut.xamp.xamp.xref.plb4)={vdd}
.nodeset v(xdut.xamp.xamp.xref.pt1)={vdd} v(xdut.xamp.xamp.xref.pt2)={vdd}
.nodeset v(xdut.xamp.xamp.xref.pt3)={vdd} v(xdut.xamp.xamp.xref.pa1)={vdd/2+0.9}
.nodeset v(xdut.xamp.xamp.xref.pa2)={vdd/2+0.9} v(xdut.xamp.xamp.xref.pa3)={vdd/2+0.9}
.nodeset v(xdut.xamp.xamp.xref.pa4)={vdd/2+0.9} v(xdut.xamp.xamp.xref.pa5)={vdd/2+0.9}
.nodeset v(xdut.xamp.xamp.xref.pa6)={vdd/2+0.9} v(xdut.xamp.xamp.xref.pa7)={vdd/2+0.9}
.nodeset v(xdut.xamp.xamp.xref.pa8)={vdd/2+0.9} v(xdut.xamp.xamp.xref.pa9)={vdd/2+0.9}
.nodeset v(xdut.xamp.xamp.xref.pb1)={vdd/2+0.9} v(xdut.xamp.xamp.xref.pb2)={vdd/2+0.9}
.nodeset v(xdut.xamp.xamp.xref.pb3)={vdd/2+0.9} v(xdut.xamp.xamp.xref.pb4)={vdd/2+0.9}
.nodeset v(xdut.xamp.xamp.xref.pb5)={vdd/2+0.9} v(xdut.xamp.xamp.xref.pb6)={vdd/2+0.9}
.nodeset v(xdut.xamp.xamp.xref.pb7)={vdd/2+0.9} v(xdut.xamp.xamp.xref.pb8)={vdd/2+0.9}
.nodeset v(xdut.xamp.xamp.xref.pb9)={vdd/2+0.9}
