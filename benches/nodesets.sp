* nodesets: one operating point of the amplifier in run, written out for scripts/write_nodesets.py
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/benches/run_mode.inc

vcm cm 0 {vdd/2}
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
eservo inn cm out mid 1

* initial guesses for the DAC reference, once part of its schematic
* Without them the operating point at ss, 3.0 V, -40 C failed gmin stepping and
* the transient operating point (note: initial guesses inside a product cell).
.nodeset v(xdut.xamp.vu)={vdd-1.0} v(xdut.xamp.vr)={vdd-1.7}
.nodeset v(xdut.xamp.xref.mid)={vdd/2} v(xdut.xamp.xref.lo)={vdd/2-0.04}
.nodeset v(xdut.xamp.xref.csn)={vdd/2-0.95} v(xdut.xamp.xref.csp)={vdd/2+1.0}
.nodeset v(xdut.xamp.xref.dna)={vdd-1.4} v(xdut.xamp.xref.op)={1.0}
.nodeset v(xdut.xamp.xref.dpb)={1.15} v(xdut.xamp.xref.ir1)={vdd}
.nodeset v(xdut.xamp.xref.ir2)={vdd} v(xdut.xamp.xref.ir3)={vdd}
.nodeset v(xdut.xamp.xref.pla1)={vdd} v(xdut.xamp.xref.pla2)={vdd}
.nodeset v(xdut.xamp.xref.pla3)={vdd} v(xdut.xamp.xref.pla4)={vdd}
.nodeset v(xdut.xamp.xref.plb1)={vdd} v(xdut.xamp.xref.plb2)={vdd}
.nodeset v(xdut.xamp.xref.plb3)={vdd} v(xdut.xamp.xref.plb4)={vdd}
.nodeset v(xdut.xamp.xref.pt1)={vdd} v(xdut.xamp.xref.pt2)={vdd}
.nodeset v(xdut.xamp.xref.pt3)={vdd} v(xdut.xamp.xref.pa1)={vdd/2+0.9}
.nodeset v(xdut.xamp.xref.pa2)={vdd/2+0.9} v(xdut.xamp.xref.pa3)={vdd/2+0.9}
.nodeset v(xdut.xamp.xref.pa4)={vdd/2+0.9} v(xdut.xamp.xref.pa5)={vdd/2+0.9}
.nodeset v(xdut.xamp.xref.pa6)={vdd/2+0.9} v(xdut.xamp.xref.pa7)={vdd/2+0.9}
.nodeset v(xdut.xamp.xref.pa8)={vdd/2+0.9} v(xdut.xamp.xref.pa9)={vdd/2+0.9}
.nodeset v(xdut.xamp.xref.pb1)={vdd/2+0.9} v(xdut.xamp.xref.pb2)={vdd/2+0.9}
.nodeset v(xdut.xamp.xref.pb3)={vdd/2+0.9} v(xdut.xamp.xref.pb4)={vdd/2+0.9}
.nodeset v(xdut.xamp.xref.pb5)={vdd/2+0.9} v(xdut.xamp.xref.pb6)={vdd/2+0.9}
.nodeset v(xdut.xamp.xref.pb7)={vdd/2+0.9} v(xdut.xamp.xref.pb8)={vdd/2+0.9}
.nodeset v(xdut.xamp.xref.pb9)={vdd/2+0.9}

.control
set num_threads=1
let failed = 0
let got = 0
destroy all
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
echo "failed_analyses = $&failed"
* every node's voltage as .ic lines, into the run folder
wrnodev nodes.txt
.endc
.end
