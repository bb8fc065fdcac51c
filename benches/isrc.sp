charge current against its output level

.include $ROOT/benches/package.spice

* supply through the package, decoupled on chip
vdd vdd_src 0 {vdd}
xpkg_vdd vdd_src vdd 0 package
vcm vcm_src 0 {vcm}
xpkg_vcm vcm_src vcm 0 package
vrefp vrefp_src 0 {vrefp}
xpkg_vrefp vrefp_src vrefp 0 package
vrefn vrefn_src 0 {vrefn}
xpkg_vrefn vrefn_src vrefn 0 package
xrefcap vdd 0 vrefp vrefn vcm refcap

* bench reference drawn from the pin, output held by the sweep
iiref iref_pin 0 {iref}
vam_ref iref iref_pin 0
vout out 0 0
xsrc vdd 0 iref out isrc

* the default gmin would carry 1 pA, 0.05% of the output current
.options gmin=1e-15

.control
set num_threads=1
dc vout 0 0.45 0.05
let iout = i(vout)
let i_start = iout[0]
let spread = vecmax(iout) - vecmin(iout)
let iout_na = 1e9 * i_start
let isrc_ratio = i_start / i(vam_ref)[0]
let isrc_change_pct = 100 * spread / abs(i_start)
let mirror_vds = 1000 * (v(vdd) - v(xsrc.x2))
let mirror_vds_mv = vecmin(mirror_vds)
print iout_na isrc_ratio isrc_change_pct mirror_vds_mv
.endc
.end
