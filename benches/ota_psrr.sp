* first integrator supply rejection at 1 mhz

.include $ROOT/benches/package.spice

* pins through the package, decoupled on chip
vdd vdd_src 0 dc {vdd} ac 0
xpkg_vdd vdd_src vdd 0 package
vcm vcm_src 0 {vcm}
xpkg_vcm vcm_src vcm 0 package
rinp vcm inp 100
rinn vcm inn 100

* references split by side so that the test signal moves every bottom plate of a side together
vrpp refpp_src 0 dc {vrefp} ac 0
xpkg_refpp refpp_src refpp 0 package
vrnp refnp_src 0 dc {vrefn} ac 0
xpkg_refnp refnp_src refnp 0 package
xrefcap vdd 0 refpp refnp vcm refcap
vrpn refpn 0 dc {vrefp} ac 0
vrnn refnn 0 dc {vrefn} ac 0

* bias
iib vdd ibias {ibias}
xbias vdd 0 ibias ib1 ib2 ibm vbn bias

* first integrator held in its integration phase, code 4
xota vdd 0 sp sn outp outn vcm ib1 0 vdd vdd 0 ota
xcip sp outn cap_cmim w=12.4u l=12.4u m=7
xcin sn outp cap_cmim w=12.4u l=12.4u m=7

* guard line at the discharged vmeas, its gate lift as guard_drive sets it
vlift lift 0 0.35
xup0 vdd 0 inp refpp refnp vcm sp tp0 bp0 vdd 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xup1 vdd 0 inp refpp refnp vcm sp tp1 bp1 vdd 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xup2 vdd 0 inp refpp refnp vcm sp tp2 bp2 vdd 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xup3 vdd 0 inp refpp refnp vcm sp tp3 bp3 vdd 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xup4 vdd 0 inp refpp refnp vcm sp tp4 bp4 0 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xup5 vdd 0 inp refpp refnp vcm sp tp5 bp5 0 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xup6 vdd 0 inp refpp refnp vcm sp tp6 bp6 0 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xups vdd 0 inp refpp refnp vcm sp tps bps 0 vdd 0 vdd 0 vdd vdd 0 0 lift dac_unit
xcp0 tp0 bp0 cap_cmim w=12.4u l=12.4u m=1
xcp1 tp1 bp1 cap_cmim w=12.4u l=12.4u m=1
xcp2 tp2 bp2 cap_cmim w=12.4u l=12.4u m=1
xcp3 tp3 bp3 cap_cmim w=12.4u l=12.4u m=1
xcp4 tp4 bp4 cap_cmim w=12.4u l=12.4u m=1
xcp5 tp5 bp5 cap_cmim w=12.4u l=12.4u m=1
xcp6 tp6 bp6 cap_cmim w=12.4u l=12.4u m=1
xcps tps bps cap_cmim w=12.4u l=12.4u m=1

xun0 vdd 0 inn refnn refpn vcm sn tn0 bn0 vdd 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xun1 vdd 0 inn refnn refpn vcm sn tn1 bn1 vdd 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xun2 vdd 0 inn refnn refpn vcm sn tn2 bn2 vdd 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xun3 vdd 0 inn refnn refpn vcm sn tn3 bn3 vdd 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xun4 vdd 0 inn refnn refpn vcm sn tn4 bn4 0 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xun5 vdd 0 inn refnn refpn vcm sn tn5 bn5 0 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xun6 vdd 0 inn refnn refpn vcm sn tn6 bn6 0 0 0 vdd 0 vdd vdd 0 0 lift dac_unit
xuns vdd 0 inn refnn refpn vcm sn tns bns 0 vdd 0 vdd 0 vdd vdd 0 0 lift dac_unit
xcn0 tn0 bn0 cap_cmim w=12.4u l=12.4u m=1
xcn1 tn1 bn1 cap_cmim w=12.4u l=12.4u m=1
xcn2 tn2 bn2 cap_cmim w=12.4u l=12.4u m=1
xcn3 tn3 bn3 cap_cmim w=12.4u l=12.4u m=1
xcn4 tn4 bn4 cap_cmim w=12.4u l=12.4u m=1
xcn5 tn5 bn5 cap_cmim w=12.4u l=12.4u m=1
xcn6 tn6 bn6 cap_cmim w=12.4u l=12.4u m=1
xcns tns bns cap_cmim w=12.4u l=12.4u m=1

* next stage in the same phase
xsw2 vdd 0 outp outn vcm vcm vcm 0 vdd 0 vdd vdd 0 int2_sw
xff vdd 0 vcm vcm outp outn vcm vcm ffop ffon vcm 0 vdd vdd 0 ff_sum

* estimated routing
cwsp sp 0 30f
cwsn sn 0 30f
cwop outp 0 30f
cwon outn 0 30f

* dc paths for the capacitor-only nodes: summing nodes and the cmfb node
bdp dp 0 v = v(vcm) + 0.5*(v(outn)-v(outp))
bdn dn 0 v = v(vcm) + 0.5*(v(outp)-v(outn))
ldp dp sp 1e3
ldn dn sn 1e3
bcm cm 0 v = v(ib1) + 0.5*(v(outp)+v(outn)) - v(vcm)
lcm cm xota.vctl 1e3

.options method=gear reltol=1e-4
.control
set num_threads=1
op

alter @vrpp[acmag] = 0.5
alter @vrnp[acmag] = 0.5
alter @vrpn[acmag] = 0.5
alter @vrnn[acmag] = 0.5
alter @vrpn[acphase] = 180
alter @vrnn[acphase] = 180
ac lin 1 1e6 1e6
let hin = mag(v(outp) - v(outn))
set hin = "$&hin"

alter @vrpp[acmag] = 0
alter @vrnp[acmag] = 0
alter @vrpn[acmag] = 0
alter @vrnn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1e6 1e6
let hsup = mag(v(outp) - v(outn))
set hsup = "$&hsup"

let hi = $hin
let hs = $hsup
echo "input gain $&hi, supply gain $&hs"
if hi > 0.5
  if hs > 0
    let psrr = 20*log10(hi/hs)
    echo "psrr_db = $&psrr"
  else
    echo "supply gain not measured"
  end
else
  echo "input gain out of range"
end
.endc
.end
