charge-node leakage in the test state

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vsum sum 0 {vcm}
vboost vboost 0 {2*vdd}
vref vref 0 {vref_meas}

* loop switches frozen in phase 1, unit p0 selected and the p spare standing in
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

xu_p0 vdd vss vcm vrefp vrefn vcm sum top_p0_unit bot_p0 lo hi p1 p1b p1e p1eb p2 p2b dac_unit
xu_p1 vdd vss vcm vrefp vrefn vcm sum top_p1 bot_p1 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_p2 vdd vss vcm vrefp vrefn vcm sum top_p2 bot_p2 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_p3 vdd vss vcm vrefp vrefn vcm sum top_p3 bot_p3 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_p4 vdd vss vcm vrefp vrefn vcm sum top_p4 bot_p4 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_p5 vdd vss vcm vrefp vrefn vcm sum top_p5 bot_p5 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_p6 vdd vss vcm vrefp vrefn vcm sum top_p6 bot_p6 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_ps vdd vss vcm vrefp vrefn vcm sum top_ps bot_ps lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_n0 vdd vss vcm vrefp vrefn vcm sum top_n0 bot_n0 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_n1 vdd vss vcm vrefp vrefn vcm sum top_n1 bot_n1 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_n2 vdd vss vcm vrefp vrefn vcm sum top_n2 bot_n2 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_n3 vdd vss vcm vrefp vrefn vcm sum top_n3 bot_n3 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_n4 vdd vss vcm vrefp vrefn vcm sum top_n4 bot_n4 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_n5 vdd vss vcm vrefp vrefn vcm sum top_n5 bot_n5 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_n6 vdd vss vcm vrefp vrefn vcm sum top_n6 bot_n6 lo lo p1 p1b p1e p1eb p2 p2b dac_unit
xu_ns vdd vss vcm vrefp vrefn vcm sum top_ns bot_ns lo hi p1 p1b p1e p1eb p2 p2b dac_unit

* test-switch gates
xls_p0 vdd vss vboost hi tg_p0 lshift
xls_p1 vdd vss vboost lo tg_p1 lshift
xls_p2 vdd vss vboost lo tg_p2 lshift
xls_p3 vdd vss vboost lo tg_p3 lshift
xls_p4 vdd vss vboost lo tg_p4 lshift
xls_p5 vdd vss vboost lo tg_p5 lshift
xls_p6 vdd vss vboost lo tg_p6 lshift
xls_ps vdd vss vboost lo tg_ps lshift
xls_n0 vdd vss vboost lo tg_n0 lshift
xls_n1 vdd vss vboost lo tg_n1 lshift
xls_n2 vdd vss vboost lo tg_n2 lshift
xls_n3 vdd vss vboost lo tg_n3 lshift
xls_n4 vdd vss vboost lo tg_n4 lshift
xls_n5 vdd vss vboost lo tg_n5 lshift
xls_n6 vdd vss vboost lo tg_n6 lshift
xls_ns vdd vss vboost lo tg_ns lshift

xarray vss vmeas lo tg_p0 tg_p1 tg_p2 tg_p3 tg_p4 tg_p5 tg_p6 tg_ps tg_n0 tg_n1 tg_n2 tg_n3 tg_n4 tg_n5 tg_n6 tg_ns
+ top_p0 top_p1 top_p2 top_p3 top_p4 top_p5 top_p6 top_ps top_n0 top_n1 top_n2 top_n3 top_n4 top_n5 top_n6 top_ns
+ bot_p0 bot_p1 bot_p2 bot_p3 bot_p4 bot_p5 bot_p6 bot_ps bot_n0 bot_n1 bot_n2 bot_n3 bot_n4 bot_n5 bot_n6 bot_ns dac_array

* mirror gate tied high, so only the output junction and the off channel of isrc remain
vnoref iref 0 {vdd}
xsrc vdd vss iref src_out isrc

ib vdd ib {ibias}
xcmp vdd vss cmp_in vref vss cmp_out ib meas_cmp

* ammeters on the selected unit's switches, the source and the comparator input
vam_unit top_p0_unit top_p0 0
vam_src src_out vmeas 0
vam_cmp cmp_in vmeas 0

* held charge node
vhold vmeas 0 0

.control
set num_threads=1
let ichg = 2n
dc vhold 0 0.4 0.2
let ihold = i(vhold)
let i0 = ihold[0]
let i200 = ihold[1]
let i400 = ihold[2]
let leak_0_pct = 100 * abs(i0) / ichg
let leak_200_pct = 100 * abs(i200) / ichg
let leak_400_pct = 100 * abs(i400) / ichg
let leak_pct = max(max(leak_0_pct, leak_200_pct), leak_400_pct)
let unit_share = 100 * abs(i(vam_unit)) / ichg
let src_share = 100 * abs(i(vam_src)) / ichg
let cmp_share = 100 * abs(i(vam_cmp)) / ichg
let leak_dac_unit_pct = max(max(unit_share[0], unit_share[1]), unit_share[2])
let leak_isrc_pct = max(max(src_share[0], src_share[1]), src_share[2])
let leak_meas_cmp_pct = max(max(cmp_share[0], cmp_share[1]), cmp_share[2])
print leak_0_pct leak_200_pct leak_400_pct leak_pct
print leak_dac_unit_pct leak_isrc_pct leak_meas_cmp_pct
.endc
.end
