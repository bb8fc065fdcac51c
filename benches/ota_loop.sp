* loop gain of both integrators, differential and common mode

.include $ROOT/benches/package.spice

.subckt int1net vdd sp sn outp outn vcm refp refn inp inn p1 p1b p1e p1eb p2 p2b
* guard line at the discharged vmeas, its gate lift as guard_drive sets it
vlift lift 0 0.35
* p side at code 4, spare isolated
xup0 vdd 0 inp refp refn vcm sp tp0 bp0 vdd 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xup1 vdd 0 inp refp refn vcm sp tp1 bp1 vdd 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xup2 vdd 0 inp refp refn vcm sp tp2 bp2 vdd 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xup3 vdd 0 inp refp refn vcm sp tp3 bp3 vdd 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xup4 vdd 0 inp refp refn vcm sp tp4 bp4 0 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xup5 vdd 0 inp refp refn vcm sp tp5 bp5 0 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xup6 vdd 0 inp refp refn vcm sp tp6 bp6 0 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xups vdd 0 inp refp refn vcm sp tps bps 0 vdd p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xcp0 tp0 bp0 cap_cmim w=12.4u l=12.4u m=1
xcp1 tp1 bp1 cap_cmim w=12.4u l=12.4u m=1
xcp2 tp2 bp2 cap_cmim w=12.4u l=12.4u m=1
xcp3 tp3 bp3 cap_cmim w=12.4u l=12.4u m=1
xcp4 tp4 bp4 cap_cmim w=12.4u l=12.4u m=1
xcp5 tp5 bp5 cap_cmim w=12.4u l=12.4u m=1
xcp6 tp6 bp6 cap_cmim w=12.4u l=12.4u m=1
xcps tps bps cap_cmim w=12.4u l=12.4u m=1

* n side
xun0 vdd 0 inn refn refp vcm sn tn0 bn0 vdd 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xun1 vdd 0 inn refn refp vcm sn tn1 bn1 vdd 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xun2 vdd 0 inn refn refp vcm sn tn2 bn2 vdd 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xun3 vdd 0 inn refn refp vcm sn tn3 bn3 vdd 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xun4 vdd 0 inn refn refp vcm sn tn4 bn4 0 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xun5 vdd 0 inn refn refp vcm sn tn5 bn5 0 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xun6 vdd 0 inn refn refp vcm sn tn6 bn6 0 0 p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xuns vdd 0 inn refn refp vcm sn tns bns 0 vdd p1 p1b p1e p1eb p2 p2b 0 lift dac_unit
xcn0 tn0 bn0 cap_cmim w=12.4u l=12.4u m=1
xcn1 tn1 bn1 cap_cmim w=12.4u l=12.4u m=1
xcn2 tn2 bn2 cap_cmim w=12.4u l=12.4u m=1
xcn3 tn3 bn3 cap_cmim w=12.4u l=12.4u m=1
xcn4 tn4 bn4 cap_cmim w=12.4u l=12.4u m=1
xcn5 tn5 bn5 cap_cmim w=12.4u l=12.4u m=1
xcn6 tn6 bn6 cap_cmim w=12.4u l=12.4u m=1
xcns tns bns cap_cmim w=12.4u l=12.4u m=1

* integrating capacitors, 7 cu
xcip sp outn cap_cmim w=12.4u l=12.4u m=7
xcin sn outp cap_cmim w=12.4u l=12.4u m=7
bdp dp 0 v = v(vcm) + 0.5*(v(outn)-v(outp))
bdn dn 0 v = v(vcm) + 0.5*(v(outp)-v(outn))
ldp dp sp 1e3
ldn dn sn 1e3

* next stage, int2 summing node taken as vcm; ff_sum's outputs float in the sampling
* phase, where the quantizer inputs are left out, so they get a dc path
xsw2 vdd 0 outp outn vcm vcm vcm p1 p1b p1e p1eb p2 p2b int2_sw
xff vdd 0 vcm vcm outp outn vcm vcm ffop ffon vcm p1 p1b p2 p2b ff_sum
rffp ffop vcm 1e9
rffn ffon vcm 1e9

* estimated routing
cwsp sp 0 30f
cwsn sn 0 30f
cwop outp 0 30f
cwon outn 0 30f
.ends

.subckt int2net vdd sp sn outp outn vcm v1p v1n p1 p1b p1e p1eb p2 p2b
xsw vdd 0 v1p v1n sp sn vcm p1 p1b p1e p1eb p2 p2b int2_sw
xcip sp outn cap_cmim w=16.3u l=16.3u m=1
xcin sn outp cap_cmim w=16.3u l=16.3u m=1
bdp dp 0 v = v(vcm) + 0.5*(v(outn)-v(outp))
bdn dn 0 v = v(vcm) + 0.5*(v(outp)-v(outn))
ldp dp sp 1e3
ldn dn sn 1e3
xff vdd 0 vcm vcm vcm vcm outp outn ffop ffon vcm p1 p1b p2 p2b ff_sum
rffp ffop vcm 1e9
rffn ffon vcm 1e9
cwsp sp 0 20f
cwsn sn 0 20f
cwop outp 0 30f
cwon outn 0 30f
.ends

* pins through the package, decoupled on chip
vdd vdd_src 0 {vdd}
xpkg_vdd vdd_src vdd 0 package
vcm vcm_src 0 {vcm}
xpkg_vcm vcm_src vcm 0 package
vrefp refp_src 0 {vrefp}
xpkg_vrefp refp_src refp 0 package
vrefn refn_src 0 {vrefn}
xpkg_vrefn refn_src refn 0 package
xrefcap vdd 0 refp refn vcm refcap
rinp vcm inp 100
rinn vcm inn 100

* bias, one cell for each pair of amplifiers
iba vdd iba {ibias}
ibb vdd ibb {ibias}
ibc vdd ibc {ibias}
ibd vdd ibd {ibias}
ibe vdd ibe {ibias}
ibf vdd ibf {ibias}
xba vdd 0 iba ib1 ib2 ibma vbna bias
xbb vdd 0 ibb ib3 ib4 ibmb vbnb bias
xbc vdd 0 ibc ib5 ib6 ibmc vbnc bias
xbd vdd 0 ibd ib7 ib8 ibmd vbnd bias
xbe vdd 0 ibe ib9 ib10 ibme vbne bias
xbf vdd 0 ibf ib11 ib12 ibmf vbnf bias

* differential loops: series injection at the amplifier inputs
* int1, integration phase
xn1 vdd s1p s1n o1p o1n vcm refp refn inp inn 0 vdd 0 vdd vdd 0 int1net
xota1 vdd 0 g1p g1n o1p o1n vcm ib1 0 vdd vdd 0 ota
vj1p g1p s1p dc 0 ac 0.5
vj1n g1n s1n dc 0 ac 0.5 180

* int1, sampling phase
xn2 vdd s2p s2n o2p o2n vcm refp refn inp inn vdd 0 vdd 0 0 vdd int1net
xota2 vdd 0 g2p g2n o2p o2n vcm ib2 vdd 0 0 vdd ota
vj2p g2p s2p dc 0 ac 0.5
vj2n g2n s2n dc 0 ac 0.5 180

* int2, integration phase
xn3 vdd s3p s3n o3p o3n vcm vcm vcm 0 vdd 0 vdd vdd 0 int2net
xota3 vdd 0 g3p g3n o3p o3n vcm ib3 0 vdd vdd 0 ota
vj3p g3p s3p dc 0 ac 0.5
vj3n g3n s3n dc 0 ac 0.5 180

* int2, sampling phase
xn4 vdd s4p s4n o4p o4n vcm vcm vcm vdd 0 vdd 0 0 vdd int2net
xota4 vdd 0 g4p g4n o4p o4n vcm ib4 vdd 0 0 vdd ota
vj4p g4p s4p dc 0 ac 0.5
vj4n g4n s4n dc 0 ac 0.5 180

* common-mode loops: cmfb node driven from outside, outputs free (a) or ac-shorted (b)
xn5 vdd s5p s5n o5p o5n vcm refp refn inp inn 0 vdd 0 vdd vdd 0 int1net
xota5 vdd 0 s5p s5n o5p o5n vcm ib5 0 vdd vdd 0 ota
xn6 vdd s6p s6n o6p o6n vcm refp refn inp inn 0 vdd 0 vdd vdd 0 int1net
xota6 vdd 0 s6p s6n o6p o6n vcm ib6 0 vdd vdd 0 ota
cs6p o6p 0 1
cs6n o6n 0 1
xn7 vdd s7p s7n o7p o7n vcm refp refn inp inn vdd 0 vdd 0 0 vdd int1net
xota7 vdd 0 s7p s7n o7p o7n vcm ib7 vdd 0 0 vdd ota
xn8 vdd s8p s8n o8p o8n vcm refp refn inp inn vdd 0 vdd 0 0 vdd int1net
xota8 vdd 0 s8p s8n o8p o8n vcm ib8 vdd 0 0 vdd ota
cs8p o8p 0 1
cs8n o8n 0 1
xn9 vdd s9p s9n o9p o9n vcm vcm vcm 0 vdd 0 vdd vdd 0 int2net
xota9 vdd 0 s9p s9n o9p o9n vcm ib9 0 vdd vdd 0 ota
xn10 vdd s10p s10n o10p o10n vcm vcm vcm 0 vdd 0 vdd vdd 0 int2net
xota10 vdd 0 s10p s10n o10p o10n vcm ib10 0 vdd vdd 0 ota
cs10p o10p 0 1
cs10n o10n 0 1
xn11 vdd s11p s11n o11p o11n vcm vcm vcm vdd 0 vdd 0 0 vdd int2net
xota11 vdd 0 s11p s11n o11p o11n vcm ib11 vdd 0 0 vdd ota
xn12 vdd s12p s12n o12p o12n vcm vcm vcm vdd 0 vdd 0 0 vdd int2net
xota12 vdd 0 s12p s12n o12p o12n vcm ib12 vdd 0 0 vdd ota
cs12p o12p 0 1
cs12n o12n 0 1

* cmfb node dc: the switched-capacitor steady state, vctl - vocm = vib - vcm,
* through a large inductor so that it opens the loop only at dc
bc1 c1 0 v = v(ib1) + 0.5*(v(o1p)+v(o1n)) - v(vcm)
lc1 c1 xota1.vctl 1e3
bc2 c2 0 v = v(ib2) + 0.5*(v(o2p)+v(o2n)) - v(vcm)
lc2 c2 xota2.vctl 1e3
bc3 c3 0 v = v(ib3) + 0.5*(v(o3p)+v(o3n)) - v(vcm)
lc3 c3 xota3.vctl 1e3
bc4 c4 0 v = v(ib4) + 0.5*(v(o4p)+v(o4n)) - v(vcm)
lc4 c4 xota4.vctl 1e3
bc5 c5 0 v = v(ib5) + 0.5*(v(o5p)+v(o5n)) - v(vcm)
lc5 c5 xota5.vctl 1e3
bc6 c6 0 v = v(ib6) + 0.5*(v(o6p)+v(o6n)) - v(vcm)
lc6 c6 xota6.vctl 1e3
bc7 c7 0 v = v(ib7) + 0.5*(v(o7p)+v(o7n)) - v(vcm)
lc7 c7 xota7.vctl 1e3
bc8 c8 0 v = v(ib8) + 0.5*(v(o8p)+v(o8n)) - v(vcm)
lc8 c8 xota8.vctl 1e3
bc9 c9 0 v = v(ib9) + 0.5*(v(o9p)+v(o9n)) - v(vcm)
lc9 c9 xota9.vctl 1e3
bc10 c10 0 v = v(ib10) + 0.5*(v(o10p)+v(o10n)) - v(vcm)
lc10 c10 xota10.vctl 1e3
bc11 c11 0 v = v(ib11) + 0.5*(v(o11p)+v(o11n)) - v(vcm)
lc11 c11 xota11.vctl 1e3
bc12 c12 0 v = v(ib12) + 0.5*(v(o12p)+v(o12n)) - v(vcm)
lc12 c12 xota12.vctl 1e3

* ac drive of the cmfb node
vf5 f5 0 dc 0 ac 1
cf5 f5 xota5.vctl 1
vf6 f6 0 dc 0 ac 1
cf6 f6 xota6.vctl 1
vf7 f7 0 dc 0 ac 1
cf7 f7 xota7.vctl 1
vf8 f8 0 dc 0 ac 1
cf8 f8 xota8.vctl 1
vf9 f9 0 dc 0 ac 1
cf9 f9 xota9.vctl 1
vf10 f10 0 dc 0 ac 1
cf10 f10 xota10.vctl 1
vf11 f11 0 dc 0 ac 1
cf11 f11 xota11.vctl 1
vf12 f12 0 dc 0 ac 1
cf12 f12 xota12.vctl 1

* start the summing nodes and outputs at the common mode: from a cold start the operating
* point search wanders through gmin stepping for many minutes at ss_cold and ff_hot
.nodeset v(s1p)=0.6 v(s1n)=0.6 v(o1p)=0.6 v(o1n)=0.6 v(s2p)=0.6 v(s2n)=0.6 v(o2p)=0.6 v(o2n)=0.6
+ v(s3p)=0.6 v(s3n)=0.6 v(o3p)=0.6 v(o3n)=0.6 v(s4p)=0.6 v(s4n)=0.6 v(o4p)=0.6 v(o4n)=0.6
+ v(s5p)=0.6 v(s5n)=0.6 v(o5p)=0.6 v(o5n)=0.6 v(s6p)=0.6 v(s6n)=0.6 v(o6p)=0.6 v(o6n)=0.6
+ v(s7p)=0.6 v(s7n)=0.6 v(o7p)=0.6 v(o7n)=0.6 v(s8p)=0.6 v(s8n)=0.6 v(o8p)=0.6 v(o8n)=0.6
+ v(s9p)=0.6 v(s9n)=0.6 v(o9p)=0.6 v(o9n)=0.6 v(s10p)=0.6 v(s10n)=0.6 v(o10p)=0.6 v(o10n)=0.6
+ v(s11p)=0.6 v(s11n)=0.6 v(o11p)=0.6 v(o11n)=0.6 v(s12p)=0.6 v(s12n)=0.6 v(o12p)=0.6 v(o12n)=0.6

* every node gets 1e12 ohm to ground because the spare top plates and other switch-isolated
* nodes are held only by leakage, and at ss_cold the operating point fails without it
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
ac dec 40 1e5 10e9

* return ratios: differential from the injection, common mode from the cmfb-node
* admittance with the outputs free over that with them shorted
let t1 = -(v(s1p)-v(s1n))/(v(g1p)-v(g1n))
let t2 = -(v(s2p)-v(s2n))/(v(g2p)-v(g2n))
let t3 = -(v(s3p)-v(s3n))/(v(g3p)-v(g3n))
let t4 = -(v(s4p)-v(s4n))/(v(g4p)-v(g4n))
let t5 = i(vf5)/i(vf6) - 1
let t6 = i(vf7)/i(vf8) - 1
let t7 = i(vf9)/i(vf10) - 1
let t8 = i(vf11)/i(vf12) - 1

let pm = vector(8)
let fu = vector(8)
let dc = vector(8)
let k = 0
dowhile k < 8
  let kk = k + 1
  let tm = mag(t{$&kk})
  let tp = 180 + cph(t{$&kk})*180/pi
  let fx = -1
  let px = -1000
  meas ac fx when tm=1 fall=1
  meas ac px find tp at=fx
  let wrap = 0
  while px > 180
    let px = px - 360
    let wrap = wrap + 1
    if wrap > 4
      break
    end
  end
  let fu[k] = fx
  let pm[k] = px
  let dc[k] = 20*log10(tm[0])
  let k = k + 1
end
print fu pm dc

let ok = 1
let k = 0
dowhile k < 8
  if fu[k] <= 0
    let ok = 0
  end
  if pm[k] < -360
    let ok = 0
  end
  let k = k + 1
end
if ok > 0
  let dm1 = min(pm[0], pm[1])
  let dm2 = min(pm[2], pm[3])
  let cm1 = min(pm[4], pm[5])
  let cm2 = min(pm[6], pm[7])
  echo "dm_pm_deg = $&dm1"
  echo "dm_pm_deg = $&dm2"
  echo "cm_pm_deg = $&cm1"
  echo "cm_pm_deg = $&cm2"
else
  echo "loop gain measure failed"
end
.endc
.end
