* margins: Vds - Vdsat of every device in the signal path
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/benches/run_mode.inc

* run mode at code 64; a DC servo holds out at mid-supply while the common
* mode walks from mid-supply to each rail (s = 1: avss, s = -1: avdd)
vsweep s 0 0
bcm cm 0 v={vdd/2}*(1 - v(s))
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
* The servo has no capacitor: a DC analysis needs none, and when Newton fails
* the transient operating point that ngspice falls back on then settles the
* loop instead of holding it open.
eservo inn cm out mid 1
.option rshunt=1e12


* initial guesses, after the last element (see nodesets.inc)
.include $ROOT/benches/nodesets.inc
.control
set num_threads=1
set width=400
save v(cm) @n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[vds] @n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[vdss] @n.xdut.xamp.xin.xmn2.nsg13_hv_nmos[vds] @n.xdut.xamp.xin.xmn2.nsg13_hv_nmos[vdss] @n.xdut.xamp.xin.xmnt.nsg13_hv_nmos[vds] @n.xdut.xamp.xin.xmnt.nsg13_hv_nmos[vdss] @n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[vds] @n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[vdss] @n.xdut.xamp.xin.xmp2.nsg13_hv_pmos[vds] @n.xdut.xamp.xin.xmp2.nsg13_hv_pmos[vdss] @n.xdut.xamp.xin.xmpt.nsg13_hv_pmos[vds] @n.xdut.xamp.xin.xmpt.nsg13_hv_pmos[vdss] @n.xdut.xamp.xsum.xmn9.nsg13_hv_nmos[vds] @n.xdut.xamp.xsum.xmn9.nsg13_hv_nmos[vdss] @n.xdut.xamp.xsum.xmn10.nsg13_hv_nmos[vds] @n.xdut.xamp.xsum.xmn10.nsg13_hv_nmos[vdss] @n.xdut.xamp.xsum.xmn11.nsg13_hv_nmos[vds] @n.xdut.xamp.xsum.xmn11.nsg13_hv_nmos[vdss] @n.xdut.xamp.xsum.xmn12.nsg13_hv_nmos[vds] @n.xdut.xamp.xsum.xmn12.nsg13_hv_nmos[vdss] @n.xdut.xamp.xsum.xm26.nsg13_hv_nmos[vds] @n.xdut.xamp.xsum.xm26.nsg13_hv_nmos[vdss] @n.xdut.xamp.xsum.xmnab.nsg13_hv_nmos[vds] @n.xdut.xamp.xsum.xmnab.nsg13_hv_nmos[vdss] @n.xdut.xamp.xsum.xmp5.nsg13_hv_pmos[vds] @n.xdut.xamp.xsum.xmp5.nsg13_hv_pmos[vdss] @n.xdut.xamp.xsum.xmp6.nsg13_hv_pmos[vds] @n.xdut.xamp.xsum.xmp6.nsg13_hv_pmos[vdss] @n.xdut.xamp.xsum.xmp7.nsg13_hv_pmos[vds] @n.xdut.xamp.xsum.xmp7.nsg13_hv_pmos[vdss] @n.xdut.xamp.xsum.xmp8.nsg13_hv_pmos[vds] @n.xdut.xamp.xsum.xmp8.nsg13_hv_pmos[vdss] @n.xdut.xamp.xsum.xm25.nsg13_hv_pmos[vds] @n.xdut.xamp.xsum.xm25.nsg13_hv_pmos[vdss] @n.xdut.xamp.xsum.xmpab.nsg13_hv_pmos[vds] @n.xdut.xamp.xsum.xmpab.nsg13_hv_pmos[vdss] @n.xdut.xamp.xout.xmpo.nsg13_hv_pmos[vds] @n.xdut.xamp.xout.xmpo.nsg13_hv_pmos[vdss] @n.xdut.xamp.xout.xmno.nsg13_hv_nmos[vds] @n.xdut.xamp.xout.xmno.nsg13_hv_nmos[vdss]
let failed = 0
let got = 0

* mid-supply
destroy all
op
let got = length(v(cm))
if got < 1
  let failed = failed + 1
end
let m_mn1 = (@n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[vds] - @n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[vdss])*1000
let m_mn2 = (@n.xdut.xamp.xin.xmn2.nsg13_hv_nmos[vds] - @n.xdut.xamp.xin.xmn2.nsg13_hv_nmos[vdss])*1000
let m_mnt = (@n.xdut.xamp.xin.xmnt.nsg13_hv_nmos[vds] - @n.xdut.xamp.xin.xmnt.nsg13_hv_nmos[vdss])*1000
let m_mp1 = (@n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[vds] - @n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[vdss])*1000
let m_mp2 = (@n.xdut.xamp.xin.xmp2.nsg13_hv_pmos[vds] - @n.xdut.xamp.xin.xmp2.nsg13_hv_pmos[vdss])*1000
let m_mpt = (@n.xdut.xamp.xin.xmpt.nsg13_hv_pmos[vds] - @n.xdut.xamp.xin.xmpt.nsg13_hv_pmos[vdss])*1000
let m_mn9 = (@n.xdut.xamp.xsum.xmn9.nsg13_hv_nmos[vds] - @n.xdut.xamp.xsum.xmn9.nsg13_hv_nmos[vdss])*1000
let m_mn10 = (@n.xdut.xamp.xsum.xmn10.nsg13_hv_nmos[vds] - @n.xdut.xamp.xsum.xmn10.nsg13_hv_nmos[vdss])*1000
let m_mn11 = (@n.xdut.xamp.xsum.xmn11.nsg13_hv_nmos[vds] - @n.xdut.xamp.xsum.xmn11.nsg13_hv_nmos[vdss])*1000
let m_mn12 = (@n.xdut.xamp.xsum.xmn12.nsg13_hv_nmos[vds] - @n.xdut.xamp.xsum.xmn12.nsg13_hv_nmos[vdss])*1000
let m_m26 = (@n.xdut.xamp.xsum.xm26.nsg13_hv_nmos[vds] - @n.xdut.xamp.xsum.xm26.nsg13_hv_nmos[vdss])*1000
let m_mnab = (@n.xdut.xamp.xsum.xmnab.nsg13_hv_nmos[vds] - @n.xdut.xamp.xsum.xmnab.nsg13_hv_nmos[vdss])*1000
let m_mp5 = (@n.xdut.xamp.xsum.xmp5.nsg13_hv_pmos[vds] - @n.xdut.xamp.xsum.xmp5.nsg13_hv_pmos[vdss])*1000
let m_mp6 = (@n.xdut.xamp.xsum.xmp6.nsg13_hv_pmos[vds] - @n.xdut.xamp.xsum.xmp6.nsg13_hv_pmos[vdss])*1000
let m_mp7 = (@n.xdut.xamp.xsum.xmp7.nsg13_hv_pmos[vds] - @n.xdut.xamp.xsum.xmp7.nsg13_hv_pmos[vdss])*1000
let m_mp8 = (@n.xdut.xamp.xsum.xmp8.nsg13_hv_pmos[vds] - @n.xdut.xamp.xsum.xmp8.nsg13_hv_pmos[vdss])*1000
let m_m25 = (@n.xdut.xamp.xsum.xm25.nsg13_hv_pmos[vds] - @n.xdut.xamp.xsum.xm25.nsg13_hv_pmos[vdss])*1000
let m_mpab = (@n.xdut.xamp.xsum.xmpab.nsg13_hv_pmos[vds] - @n.xdut.xamp.xsum.xmpab.nsg13_hv_pmos[vdss])*1000
let m_mpo = (@n.xdut.xamp.xout.xmpo.nsg13_hv_pmos[vds] - @n.xdut.xamp.xout.xmpo.nsg13_hv_pmos[vdss])*1000
let m_mno = (@n.xdut.xamp.xout.xmno.nsg13_hv_nmos[vds] - @n.xdut.xamp.xout.xmno.nsg13_hv_nmos[vdss])*1000
let least = 1e6
if m_mn1 < least
  let least = m_mn1
end
if m_mn2 < least
  let least = m_mn2
end
if m_mnt < least
  let least = m_mnt
end
if m_mp1 < least
  let least = m_mp1
end
if m_mp2 < least
  let least = m_mp2
end
if m_mpt < least
  let least = m_mpt
end
if m_mn9 < least
  let least = m_mn9
end
if m_mn10 < least
  let least = m_mn10
end
if m_mn11 < least
  let least = m_mn11
end
if m_mn12 < least
  let least = m_mn12
end
if m_m26 < least
  let least = m_m26
end
if m_mnab < least
  let least = m_mnab
end
if m_mp5 < least
  let least = m_mp5
end
if m_mp6 < least
  let least = m_mp6
end
if m_mp7 < least
  let least = m_mp7
end
if m_mp8 < least
  let least = m_mp8
end
if m_m25 < least
  let least = m_m25
end
if m_mpab < least
  let least = m_mpab
end
if m_mpo < least
  let least = m_mpo
end
if m_mno < least
  let least = m_mno
end
echo "mid: " "mn1" $&m_mn1 "mn2" $&m_mn2 "mnt" $&m_mnt "mp1" $&m_mp1 "mp2" $&m_mp2 "mpt" $&m_mpt "mn9" $&m_mn9 "mn10" $&m_mn10 "mn11" $&m_mn11 "mn12" $&m_mn12 "m26" $&m_m26 "mnab" $&m_mnab "mp5" $&m_mp5 "mp6" $&m_mp6 "mp7" $&m_mp7 "mp8" $&m_mp8 "m25" $&m_m25 "mpab" $&m_mpab "mpo" $&m_mpo "mno" $&m_mno
echo "least_margin_mid_mv = $&least"

* lower rail, the last point of a sweep from mid-supply
destroy all
let got = 0
dc vsweep 0 1 0.01
let got = length(v(cm))
if got < 101
  let failed = failed + 1
end
let m_mn1 = (@n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[vdss][100])*1000
let m_mn2 = (@n.xdut.xamp.xin.xmn2.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xin.xmn2.nsg13_hv_nmos[vdss][100])*1000
let m_mnt = (@n.xdut.xamp.xin.xmnt.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xin.xmnt.nsg13_hv_nmos[vdss][100])*1000
let m_mp1 = (@n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[vdss][100])*1000
let m_mp2 = (@n.xdut.xamp.xin.xmp2.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xin.xmp2.nsg13_hv_pmos[vdss][100])*1000
let m_mpt = (@n.xdut.xamp.xin.xmpt.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xin.xmpt.nsg13_hv_pmos[vdss][100])*1000
let m_mn9 = (@n.xdut.xamp.xsum.xmn9.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xmn9.nsg13_hv_nmos[vdss][100])*1000
let m_mn10 = (@n.xdut.xamp.xsum.xmn10.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xmn10.nsg13_hv_nmos[vdss][100])*1000
let m_mn11 = (@n.xdut.xamp.xsum.xmn11.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xmn11.nsg13_hv_nmos[vdss][100])*1000
let m_mn12 = (@n.xdut.xamp.xsum.xmn12.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xmn12.nsg13_hv_nmos[vdss][100])*1000
let m_m26 = (@n.xdut.xamp.xsum.xm26.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xm26.nsg13_hv_nmos[vdss][100])*1000
let m_mnab = (@n.xdut.xamp.xsum.xmnab.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xmnab.nsg13_hv_nmos[vdss][100])*1000
let m_mp5 = (@n.xdut.xamp.xsum.xmp5.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xmp5.nsg13_hv_pmos[vdss][100])*1000
let m_mp6 = (@n.xdut.xamp.xsum.xmp6.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xmp6.nsg13_hv_pmos[vdss][100])*1000
let m_mp7 = (@n.xdut.xamp.xsum.xmp7.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xmp7.nsg13_hv_pmos[vdss][100])*1000
let m_mp8 = (@n.xdut.xamp.xsum.xmp8.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xmp8.nsg13_hv_pmos[vdss][100])*1000
let m_m25 = (@n.xdut.xamp.xsum.xm25.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xm25.nsg13_hv_pmos[vdss][100])*1000
let m_mpab = (@n.xdut.xamp.xsum.xmpab.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xmpab.nsg13_hv_pmos[vdss][100])*1000
let m_mpo = (@n.xdut.xamp.xout.xmpo.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xout.xmpo.nsg13_hv_pmos[vdss][100])*1000
let m_mno = (@n.xdut.xamp.xout.xmno.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xout.xmno.nsg13_hv_nmos[vdss][100])*1000
let least = 1e6
if m_mn1 < least
  let least = m_mn1
end
if m_mn2 < least
  let least = m_mn2
end
if m_mnt < least
  let least = m_mnt
end
if m_mp1 < least
  let least = m_mp1
end
if m_mp2 < least
  let least = m_mp2
end
if m_mpt < least
  let least = m_mpt
end
if m_mn9 < least
  let least = m_mn9
end
if m_mn10 < least
  let least = m_mn10
end
if m_mn11 < least
  let least = m_mn11
end
if m_mn12 < least
  let least = m_mn12
end
if m_m26 < least
  let least = m_m26
end
if m_mnab < least
  let least = m_mnab
end
if m_mp5 < least
  let least = m_mp5
end
if m_mp6 < least
  let least = m_mp6
end
if m_mp7 < least
  let least = m_mp7
end
if m_mp8 < least
  let least = m_mp8
end
if m_m25 < least
  let least = m_m25
end
if m_mpab < least
  let least = m_mpab
end
if m_mpo < least
  let least = m_mpo
end
if m_mno < least
  let least = m_mno
end
echo "low: " "mn1" $&m_mn1 "mn2" $&m_mn2 "mnt" $&m_mnt "mp1" $&m_mp1 "mp2" $&m_mp2 "mpt" $&m_mpt "mn9" $&m_mn9 "mn10" $&m_mn10 "mn11" $&m_mn11 "mn12" $&m_mn12 "m26" $&m_m26 "mnab" $&m_mnab "mp5" $&m_mp5 "mp6" $&m_mp6 "mp7" $&m_mp7 "mp8" $&m_mp8 "m25" $&m_m25 "mpab" $&m_mpab "mpo" $&m_mpo "mno" $&m_mno
echo "least_margin_low_mv = $&least"

* upper rail
destroy all
let got = 0
dc vsweep 0 -1 -0.01
let got = length(v(cm))
if got < 101
  let failed = failed + 1
end
let m_mn1 = (@n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[vdss][100])*1000
let m_mn2 = (@n.xdut.xamp.xin.xmn2.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xin.xmn2.nsg13_hv_nmos[vdss][100])*1000
let m_mnt = (@n.xdut.xamp.xin.xmnt.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xin.xmnt.nsg13_hv_nmos[vdss][100])*1000
let m_mp1 = (@n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[vdss][100])*1000
let m_mp2 = (@n.xdut.xamp.xin.xmp2.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xin.xmp2.nsg13_hv_pmos[vdss][100])*1000
let m_mpt = (@n.xdut.xamp.xin.xmpt.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xin.xmpt.nsg13_hv_pmos[vdss][100])*1000
let m_mn9 = (@n.xdut.xamp.xsum.xmn9.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xmn9.nsg13_hv_nmos[vdss][100])*1000
let m_mn10 = (@n.xdut.xamp.xsum.xmn10.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xmn10.nsg13_hv_nmos[vdss][100])*1000
let m_mn11 = (@n.xdut.xamp.xsum.xmn11.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xmn11.nsg13_hv_nmos[vdss][100])*1000
let m_mn12 = (@n.xdut.xamp.xsum.xmn12.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xmn12.nsg13_hv_nmos[vdss][100])*1000
let m_m26 = (@n.xdut.xamp.xsum.xm26.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xm26.nsg13_hv_nmos[vdss][100])*1000
let m_mnab = (@n.xdut.xamp.xsum.xmnab.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xsum.xmnab.nsg13_hv_nmos[vdss][100])*1000
let m_mp5 = (@n.xdut.xamp.xsum.xmp5.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xmp5.nsg13_hv_pmos[vdss][100])*1000
let m_mp6 = (@n.xdut.xamp.xsum.xmp6.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xmp6.nsg13_hv_pmos[vdss][100])*1000
let m_mp7 = (@n.xdut.xamp.xsum.xmp7.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xmp7.nsg13_hv_pmos[vdss][100])*1000
let m_mp8 = (@n.xdut.xamp.xsum.xmp8.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xmp8.nsg13_hv_pmos[vdss][100])*1000
let m_m25 = (@n.xdut.xamp.xsum.xm25.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xm25.nsg13_hv_pmos[vdss][100])*1000
let m_mpab = (@n.xdut.xamp.xsum.xmpab.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xsum.xmpab.nsg13_hv_pmos[vdss][100])*1000
let m_mpo = (@n.xdut.xamp.xout.xmpo.nsg13_hv_pmos[vds][100] - @n.xdut.xamp.xout.xmpo.nsg13_hv_pmos[vdss][100])*1000
let m_mno = (@n.xdut.xamp.xout.xmno.nsg13_hv_nmos[vds][100] - @n.xdut.xamp.xout.xmno.nsg13_hv_nmos[vdss][100])*1000
let least = 1e6
if m_mn1 < least
  let least = m_mn1
end
if m_mn2 < least
  let least = m_mn2
end
if m_mnt < least
  let least = m_mnt
end
if m_mp1 < least
  let least = m_mp1
end
if m_mp2 < least
  let least = m_mp2
end
if m_mpt < least
  let least = m_mpt
end
if m_mn9 < least
  let least = m_mn9
end
if m_mn10 < least
  let least = m_mn10
end
if m_mn11 < least
  let least = m_mn11
end
if m_mn12 < least
  let least = m_mn12
end
if m_m26 < least
  let least = m_m26
end
if m_mnab < least
  let least = m_mnab
end
if m_mp5 < least
  let least = m_mp5
end
if m_mp6 < least
  let least = m_mp6
end
if m_mp7 < least
  let least = m_mp7
end
if m_mp8 < least
  let least = m_mp8
end
if m_m25 < least
  let least = m_m25
end
if m_mpab < least
  let least = m_mpab
end
if m_mpo < least
  let least = m_mpo
end
if m_mno < least
  let least = m_mno
end
echo "high: " "mn1" $&m_mn1 "mn2" $&m_mn2 "mnt" $&m_mnt "mp1" $&m_mp1 "mp2" $&m_mp2 "mpt" $&m_mpt "mn9" $&m_mn9 "mn10" $&m_mn10 "mn11" $&m_mn11 "mn12" $&m_mn12 "m26" $&m_m26 "mnab" $&m_mnab "mp5" $&m_mp5 "mp6" $&m_mp6 "mp7" $&m_mp7 "mp8" $&m_mp8 "m25" $&m_m25 "mpab" $&m_mpab "mpo" $&m_mpo "mno" $&m_mno
echo "least_margin_high_mv = $&least"

echo "failed_analyses = $&failed"
.endc
.end
