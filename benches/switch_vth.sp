test-switch threshold against the plate's lag at the trip

.include $ROOT/benches/package.spice

* pins through the package, decoupled on chip, supply ramped at power-up
vdd vdd_src 0 pwl(0 0 1n {vdd})
xpkg_vdd vdd_src vdd 0 package
vcm vcm_src 0 {vcm}
xpkg_vcm vcm_src vcm 0 package
vrefp vrefp_src 0 {vrefp}
xpkg_vrefp vrefp_src vrefp 0 package
vrefn vrefn_src 0 {vrefn}
xpkg_vrefn vrefn_src vrefn 0 package
xrefcap vdd 0 vrefp vrefn vcm refcap
vss vss 0 0
vref vref 0 {vref_meas}

* clock through 100 ohm, 150 ps edges, for 180 cycles only: the pump settles well inside
* them, and a held clock lets the 60 us ramps take long steps, as in the held pass of meas
vclk clk_src 0 pulse(0 {vdd} 5n 150p 150p 24.85n 50n 180)
rclk clk_src clk 100

* discharge held for the pump's start-up, then released at 10 us
vdis dis_src 0 pwl(0 0 1n {vdd} 10u {vdd} 10.00015u 0)
rdis dis_src dis 100

* loop switches frozen in phase 1, unit p0 selected
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vsel sel_src 0 pwl(0 0 1n {vdd})
rsel sel_src sel 100
vlo lo 0 0

* one charge path: unit p0 of an array with its guard, source and comparator input; the
* other plates sit at vcm with their bottom plates at vss, as their units hold them. The test
* switch's threshold is shifted by a source in series with its gate, which names no device, so
* the same deck runs on the schematic and the extracted array
.subckt path vdd vss vcm vrefp vrefn vref sel lo dis tg p1 p1b p1e p1eb p2 p2b vmeas top
iib vdd ibias {ibias}
xbias vdd vss ibias ib_ota1 ib_ota2 ib_meas vbn_cmp bias
xunit vdd vss vcm vrefp vrefn vcm vcm top bot lo sel p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xguard vdd vss vmeas vbn_cmp guard lift guard_drive
vshift tg gate dc 0
xarray vss vmeas dis gate lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ top vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ bot vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss dac_array
iiref iref vss {iref}
xsrc vdd vss iref vmeas isrc
xcmp vdd vss vmeas vref vdd out ib_meas vss meas_cmp
cwtg tg vss 20f
cwmeas vmeas vss 20f
.ends path

* three paths on one pump, their test switches shifted by -3, 0 and +3 sigma below; the pump
* keeps sixteen shifters, three of them selected
xm3 vdd vss vcm vrefp vrefn vref sel lo dis tg_m3 p1 p1b p1e p1eb p2 p2b vmeas_m3 top_m3 path
x0 vdd vss vcm vrefp vrefn vref sel lo dis tg_0 p1 p1b p1e p1eb p2 p2b vmeas_0 top_0 path
xp3 vdd vss vcm vrefp vrefn vref sel lo dis tg_p3 p1 p1b p1e p1eb p2 p2b vmeas_p3 top_p3 path

xboost vdd vss clk vboost boost
cwboost vboost 0 50f
xls_m3 vdd vss vboost sel tg_m3 lshift
xls_0 vdd vss vboost sel tg_0 lshift
xls_p3 vdd vss vboost sel tg_p3 lshift
xls3 vdd vss vboost lo idle3 lshift
xls4 vdd vss vboost lo idle4 lshift
xls5 vdd vss vboost lo idle5 lshift
xls6 vdd vss vboost lo idle6 lshift
xls7 vdd vss vboost lo idle7 lshift
xls8 vdd vss vboost lo idle8 lshift
xls9 vdd vss vboost lo idle9 lshift
xls10 vdd vss vboost lo idle10 lshift
xls11 vdd vss vboost lo idle11 lshift
xls12 vdd vss vboost lo idle12 lshift
xls13 vdd vss vboost lo idle13 lshift
xls14 vdd vss vboost lo idle14 lshift
xls15 vdd vss vboost lo idle15 lshift

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) v(vboost) v(vmeas_m3) v(top_m3) v(tg_m3) v(vmeas_0) v(top_0) v(tg_0) v(vmeas_p3) v(top_p3) v(tg_p3)

* threshold sigma from the kit's hv nmos mismatch, delvto_mm = 7 mV um over the root of the
* area of the drawn test switch, 0.3 by 1 um
op
set trip_level = "$&v(vref)"
let width_um = 0.3
let length_um = 1
let sigma_mv = 7 / sqrt(width_um * length_um)
let shift_m3_mv = -3 * sigma_mv
let shift_p3_mv = 3 * sigma_mv
print width_um length_um sigma_mv shift_m3_mv shift_p3_mv
* a threshold higher by dv is the gate lower by dv
let shift = shift_m3_mv / 1000
alter v.xm3.vshift dc = $&shift
let shift = shift_p3_mv / 1000
alter v.xp3.vshift dc = $&shift

tran 20n 90u 9u
let lags = vector(3)
let bad = 0
let k = 0
foreach path m3 0 p3
  let trip = -1
  meas tran trip when v(vmeas_{$path})=$trip_level rise=1 from=10.1u
  if trip > 10.1u
    let lag = v(vmeas_{$path}) - v(top_{$path})
    meas tran lag_at find lag at=$&trip
    meas tran gate_release find v(tg_{$path}) at=10u
    meas tran gate_trip find v(tg_{$path}) at=$&trip
    meas tran ramp_start find v(vmeas_{$path}) at=20u
    let ramp_v_per_ms = ($trip_level - ramp_start) / (trip - 20u) / 1000
    let trip_us = trip * 1e6
    let lags[k] = lag_at * 1000
    print trip_us gate_release gate_trip ramp_v_per_ms
  else
    let bad = 1
  end
  let k = k + 1
end

if bad = 0
  let trip_lag_mv_m3 = lags[0]
  let trip_lag_mv_0 = lags[1]
  let trip_lag_mv_p3 = lags[2]
  let trip_lag_spread_mv = vecmax(lags) - vecmin(lags)
  print trip_lag_mv_m3 trip_lag_mv_0 trip_lag_mv_p3 trip_lag_spread_mv
else
  echo "switch_vth: vmeas did not reach the trip level, no figures"
end
.endc
.end
