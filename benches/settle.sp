* first integrator settling on a two-level dac code step

.include $ROOT/benches/package.spice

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

* phases: sampling from 3 ns, top plates released at 25.5 ns, bottom plates at 26 ns,
* integration from 27 ns after the 1 ns gap
vp1 p1s 0 pwl(0 0 3n 0 3.15n {vdd} 26n {vdd} 26.15n 0)
vp1b p1bs 0 pwl(0 {vdd} 3n {vdd} 3.15n 0 26n 0 26.15n {vdd})
vp1e p1es 0 pwl(0 0 3n 0 3.15n {vdd} 25.5n {vdd} 25.65n 0)
vp1eb p1ebs 0 pwl(0 {vdd} 3n {vdd} 3.15n 0 25.5n 0 25.65n {vdd})
vp2 p2s 0 pwl(0 {vdd} 2n {vdd} 2.15n 0 27n 0 27.15n {vdd} 50.5n {vdd} 50.65n 0)
vp2b p2bs 0 pwl(0 0 2n 0 2.15n {vdd} 27n {vdd} 27.15n 0 50.5n 0 50.65n {vdd})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100

* the operating point is the end of an integration phase at code 3 with the integrator
* at zero; the code moves to 5 during the following sampling phase
vd3 d3s 0 pwl(0 0 4n 0 4.15n {vdd})
vd4 d4s 0 pwl(0 0 4n 0 4.15n {vdd})
rd3 d3s d3 100
rd4 d4s d4 100

* bias
iib vdd ibias {ibias}
xbias vdd 0 ibias ib1 ib2 ibm vbn bias

* first integrator
xota vdd 0 sp sn outp outn vcm ib1 p1 p1b p2 p2b ota
xcip sp outn cap_cmim w=12.4u l=12.4u m=7
xcin sn outp cap_cmim w=12.4u l=12.4u m=7

* guard line as in normal mode, with vmeas held at vss by the discharge switch
xguard vdd 0 0 vbn guard lift guard_drive

xup0 vdd 0 inp refp refn vcm sp tp0 bp0 vdd 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xup1 vdd 0 inp refp refn vcm sp tp1 bp1 vdd 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xup2 vdd 0 inp refp refn vcm sp tp2 bp2 vdd 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xup3 vdd 0 inp refp refn vcm sp tp3 bp3 d3 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xup4 vdd 0 inp refp refn vcm sp tp4 bp4 d4 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xup5 vdd 0 inp refp refn vcm sp tp5 bp5 0 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xup6 vdd 0 inp refp refn vcm sp tp6 bp6 0 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xups vdd 0 inp refp refn vcm sp tps bps 0 vdd p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xcp0 tp0 bp0 cap_cmim w=12.4u l=12.4u m=1
xcp1 tp1 bp1 cap_cmim w=12.4u l=12.4u m=1
xcp2 tp2 bp2 cap_cmim w=12.4u l=12.4u m=1
xcp3 tp3 bp3 cap_cmim w=12.4u l=12.4u m=1
xcp4 tp4 bp4 cap_cmim w=12.4u l=12.4u m=1
xcp5 tp5 bp5 cap_cmim w=12.4u l=12.4u m=1
xcp6 tp6 bp6 cap_cmim w=12.4u l=12.4u m=1
xcps tps bps cap_cmim w=12.4u l=12.4u m=1

xun0 vdd 0 inn refn refp vcm sn tn0 bn0 vdd 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xun1 vdd 0 inn refn refp vcm sn tn1 bn1 vdd 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xun2 vdd 0 inn refn refp vcm sn tn2 bn2 vdd 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xun3 vdd 0 inn refn refp vcm sn tn3 bn3 d3 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xun4 vdd 0 inn refn refp vcm sn tn4 bn4 d4 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xun5 vdd 0 inn refn refp vcm sn tn5 bn5 0 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xun6 vdd 0 inn refn refp vcm sn tn6 bn6 0 0 p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xuns vdd 0 inn refn refp vcm sn tns bns 0 vdd p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xcn0 tn0 bn0 cap_cmim w=12.4u l=12.4u m=1
xcn1 tn1 bn1 cap_cmim w=12.4u l=12.4u m=1
xcn2 tn2 bn2 cap_cmim w=12.4u l=12.4u m=1
xcn3 tn3 bn3 cap_cmim w=12.4u l=12.4u m=1
xcn4 tn4 bn4 cap_cmim w=12.4u l=12.4u m=1
xcn5 tn5 bn5 cap_cmim w=12.4u l=12.4u m=1
xcn6 tn6 bn6 cap_cmim w=12.4u l=12.4u m=1
xcns tns bns cap_cmim w=12.4u l=12.4u m=1

* next stage: int2 sampling network (its summing node held at vcm) and ff_sum
xsw2 vdd 0 outp outn vcm vcm vcm p1 p1b p1e p1eb p2 p2b int2_sw
xff vdd 0 vcm vcm outp outn vcm vcm ffop ffon vcm p1 p1b p2 p2b ff_sum

* estimated routing: summing nodes, outputs, phase lines
cwsp sp 0 30f
cwsn sn 0 30f
cwop outp 0 30f
cwon outn 0 30f
cwp1 p1 0 50f
cwp2 p2 0 50f
cwp1e p1e 0 50f

* operating point only: summing nodes and cmfb node get their steady state through
* inductors far too large to pass any current during the run
bdp dp 0 v = v(vcm) + 0.5*(v(outn)-v(outp))
bdn dn 0 v = v(vcm) + 0.5*(v(outp)-v(outn))
ldp dp sp 10
ldn dn sn 10
bcm cm 0 v = v(ib1) + 0.5*(v(outp)+v(outn)) - v(vcm)
lcm cm xota.vctl 10

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(p2) v(sp) v(sn) v(vdd)
tran 50p 52n
let vd = v(outp) - v(outn)
let half = 0.5*v(vdd)[0]
let worst = -1
let r = 1
dowhile r < 2
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(p2)=$&half rise=$&r
  let f = r + 1
  meas tran t1 when v(p2)=$&half fall=$&f
  if t0 < 0
    let worst = -1000
    break
  end
  if t1 < t0
    let worst = -1000
    break
  end
  let tend = t1 - 0.2e-9
  meas tran vstart find vd at=$&t0
  meas tran vfinal find vd at=$&tend
  let tol = 1e-3*abs(vfinal - vstart)
  let err = abs(vd - vfinal) - tol
  let tlast = -1
  meas tran tlast when err=0 cross=last from=$&t0 to=$&tend
  if tlast < t0
    let worst = -1000
    break
  end
  let ts = (tlast - t0)*1e9
  let step = vfinal - vstart
  echo "step $&step v, settled after $&ts ns"
  if ts > worst
    let worst = ts
  end
  let r = r + 1
end
if worst > 0
  echo "settle_ns = $&worst"
else
  echo "settling measure failed"
end
.endc
.end
