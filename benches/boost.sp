boost start-up with clk running at power-up

.include $ROOT/benches/package.spice

* pins through the package, decoupled on chip
vdd vdd_src 0 pwl(0 0 1n {vdd})
xpkg_vdd vdd_src vdd 0 package
vrefp vrefp_src 0 {vrefp}
xpkg_vrefp vrefp_src vrefp 0 package
vrefn vrefn_src 0 {vrefn}
xpkg_vrefn vrefn_src vrefn 0 package
xrefcap vdd 0 vrefp vrefn vcm refcap
vss vss 0 0
vcm vcm_src 0 {vcm}
xpkg_vcm vcm_src vcm 0 package

* clock through 100 ohm, 150 ps edges
vclk clk_src 0 pulse(0 {vdd} 5n 150p 150p 24.85n 50n)
rclk clk_src clk 100

xboost vdd vss clk vboost boost

* one selected shifter, fifteen idle
vsel sel 0 pwl(0 0 1n {vdd})
xls0 vdd vss vboost sel tg0 lshift
xls1 vdd vss vboost 0 tg1 lshift
xls2 vdd vss vboost 0 tg2 lshift
xls3 vdd vss vboost 0 tg3 lshift
xls4 vdd vss vboost 0 tg4 lshift
xls5 vdd vss vboost 0 tg5 lshift
xls6 vdd vss vboost 0 tg6 lshift
xls7 vdd vss vboost 0 tg7 lshift
xls8 vdd vss vboost 0 tg8 lshift
xls9 vdd vss vboost 0 tg9 lshift
xls10 vdd vss vboost 0 tg10 lshift
xls11 vdd vss vboost 0 tg11 lshift
xls12 vdd vss vboost 0 tg12 lshift
xls13 vdd vss vboost 0 tg13 lshift
xls14 vdd vss vboost 0 tg14 lshift
xls15 vdd vss vboost 0 tg15 lshift

* test-switch gates of the array as the shifters' load
xarray vss vmeas vdd tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss dac_array
vmeas vmeas 0 0

* wire load of the pump rail and one gate line
Cwboost vboost 0 50f
Cwtg tg0 0 20f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vboost) v(tg0) v(tg1)
tran 0.1n 15u
meas tran vfinal avg v(tg0) from=13u to=15u
meas tran vidle max v(tg1) from=13u to=15u
let vlow = 0.95 * vfinal
meas tran tstart when v(tg0)=vlow cross=last
if vfinal > 0
  let start_clocks = ceil(tstart / 50n)
  let vboost_v = vfinal
  let vidle_v = vidle
  print start_clocks vboost_v vidle_v
end
.endc
.end
