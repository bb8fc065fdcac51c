charge-node leakage in the test state

.include $ROOT/benches/package.spice

* pins through the package, decoupled on chip
vdd vdd_src 0 {vdd}
xpkg_vdd vdd_src vdd 0 package
vcm vcm_src 0 {vcm}
xpkg_vcm vcm_src vcm 0 package
vrefp vrefp_src 0 {vrefp}
xpkg_vrefp vrefp_src vrefp 0 package
vrefn vrefn_src 0 {vrefn}
xpkg_vrefn vrefn_src vrefn 0 package
xrefcap vdd 0 vrefp vrefn vcm refcap

vss vss 0 0
vsum sum 0 {vcm}
vboost vboost 0 {2*vdd}
vref vref 0 {vref_meas}
iib vdd ibias {ibias}
xbias vdd vss ibias ib_ota1 ib_ota2 ib_meas vbn_cmp bias

* loop switches frozen in phase 1, unit p0 selected and the p spare standing in
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

xu_p0 vdd vss vcm vrefp vrefn vcm sum top_p0_unit bot_p0 lo hi p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_p1 vdd vss vcm vrefp vrefn vcm sum top_p1 bot_p1 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_p2 vdd vss vcm vrefp vrefn vcm sum top_p2 bot_p2 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_p3 vdd vss vcm vrefp vrefn vcm sum top_p3 bot_p3 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_p4 vdd vss vcm vrefp vrefn vcm sum top_p4 bot_p4 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_p5 vdd vss vcm vrefp vrefn vcm sum top_p5 bot_p5 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_p6 vdd vss vcm vrefp vrefn vcm sum top_p6 bot_p6 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_ps vdd vss vcm vrefp vrefn vcm sum top_ps bot_ps lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_n0 vdd vss vcm vrefp vrefn vcm sum top_n0 bot_n0 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_n1 vdd vss vcm vrefp vrefn vcm sum top_n1 bot_n1 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_n2 vdd vss vcm vrefp vrefn vcm sum top_n2 bot_n2 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_n3 vdd vss vcm vrefp vrefn vcm sum top_n3 bot_n3 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_n4 vdd vss vcm vrefp vrefn vcm sum top_n4 bot_n4 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_n5 vdd vss vcm vrefp vrefn vcm sum top_n5 bot_n5 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_n6 vdd vss vcm vrefp vrefn vcm sum top_n6 bot_n6 lo lo p1 p1b p1e p1eb p2 p2b guard lift dac_unit
xu_ns vdd vss vcm vrefp vrefn vcm sum top_ns bot_ns lo hi p1 p1b p1e p1eb p2 p2b guard lift dac_unit

* guard line and lift from the held node
xguard vdd vss gd_in vbn_cmp guard lift guard_drive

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

xarray vss vmeas_array lo tg_p0 tg_p1 tg_p2 tg_p3 tg_p4 tg_p5 tg_p6 tg_ps tg_n0 tg_n1 tg_n2 tg_n3 tg_n4 tg_n5 tg_n6 tg_ns
+ top_p0_array top_p1 top_p2 top_p3 top_p4 top_p5 top_p6 top_ps top_n0 top_n1 top_n2 top_n3 top_n4 top_n5 top_n6 top_ns
+ bot_p0 bot_p1 bot_p2 bot_p3 bot_p4 bot_p5 bot_p6 bot_ps bot_n0 bot_n1 bot_n2 bot_n3 bot_n4 bot_n5 bot_n6 bot_ns dac_array

* mirror gate tied high, so only the output junction and the off channel of isrc remain
vnoref iref 0 {vdd}
xsrc vdd vss iref src_out isrc

xcmp vdd vss cmp_in vref vss cmp_out ib_meas vss meas_cmp

* ammeters on the selected unit, the array, the source, the comparator and the guard line's input
vam_unit top_p0_unit top_p0 0
vam_array vmeas_array vmeas 0
vam_array_top top_p0_array top_p0 0
vam_src src_out vmeas 0
vam_cmp cmp_in vmeas 0
vam_guard gd_in vmeas 0

* held charge node
vhold vmeas 0 0

.control
set num_threads=1
let ichg = 2n
dc vhold 0 0.4 0.2
let ihold = i(vhold)
let leak_0_pct = 100 * abs(ihold[0]) / ichg
let leak_200_pct = 100 * abs(ihold[1]) / ichg
let leak_400_pct = 100 * abs(ihold[2]) / ichg
let leak_pct = max(max(leak_0_pct, leak_200_pct), leak_400_pct)
print leak_0_pct leak_200_pct leak_400_pct leak_pct

* split at the worst level, in pA flowing into the node
let k = 0
if leak_200_pct > leak_0_pct
  let k = 1
end
if leak_400_pct > max(leak_0_pct, leak_200_pct)
  let k = 2
end
let level = 0.2 * k
let guard_offset_mv = 1000 * (v(guard) - v(vmeas))
let guard_lift_mv = 1000 * (v(xu_p0.guard_gate) - v(guard))
print guard_offset_mv[0] guard_offset_mv[1] guard_offset_mv[2]
print guard_lift_mv[0] guard_lift_mv[1] guard_lift_mv[2]
alter vhold dc = $&level
op
let level_mv = 1000 * v(vmeas)
let total_pa = 1e12 * abs(i(vhold))
let into = i(vhold) / abs(i(vhold))

* guard: pmos, drain on the plate; op values are reported with n-type signs
let guard_gate_pa = -1e12 * into * @n.xu_p0.xmg.nsg13_lv_pmos[igd]
let guard_junction_pa = 1e12 * into * @n.xu_p0.xmg.nsg13_lv_pmos[idb]
let guard_channel_pa = 1e12 * into * @n.xu_p0.xmg.nsg13_lv_pmos[ids]
let guard_pa = 1e12 * into * i(vam_unit)

* the array at its two ports on the node; its devices are named by the extraction, so the
* split by device and terminal inside it comes from the schematic run
let array_pa = 1e12 * into * (i(vam_array) + i(vam_array_top))

* source output cascode, pmos drain on vmeas
let isrc_gate_pa = -1e12 * into * @n.xsrc.xmp4.nsg13_lv_pmos[igd]
let isrc_junction_pa = 1e12 * into * @n.xsrc.xmp4.nsg13_lv_pmos[idb]
let isrc_channel_pa = 1e12 * into * @n.xsrc.xmp4.nsg13_lv_pmos[ids]
let isrc_pa = 1e12 * into * i(vam_src)

* gates on vmeas
let meas_cmp_gate_pa = 1e12 * into * i(vam_cmp)
let guard_drive_gate_pa = 1e12 * into * i(vam_guard)

let split_residual_pa = total_pa - guard_pa - array_pa - isrc_pa - meas_cmp_gate_pa - guard_drive_gate_pa
print level_mv total_pa split_residual_pa
print guard_pa guard_gate_pa guard_junction_pa guard_channel_pa
print array_pa
print isrc_pa isrc_gate_pa isrc_junction_pa isrc_channel_pa
print meas_cmp_gate_pa guard_drive_gate_pa

* each device's share of the charge current
let leak_guard_pct = 100 * guard_pa / 2000
let leak_array_pct = 100 * array_pa / 2000
let leak_isrc_pct = 100 * isrc_pa / 2000
let leak_meas_cmp_pct = 100 * meas_cmp_gate_pa / 2000
let leak_guard_drive_pct = 100 * guard_drive_gate_pa / 2000
print leak_guard_pct leak_array_pct leak_isrc_pct leak_meas_cmp_pct leak_guard_drive_pct
.endc
.end
