clkgen phases and latch clock

.include $ROOT/benches/package.spice

.options method=gear reltol=1e-4 rshunt=1e12

* supply through the package, decoupled on chip
Vdd vdd_src 0 {vdd}
xpkg_vdd vdd_src vdd 0 package
vrefp vrefp_src 0 {vrefp}
xpkg_vrefp vrefp_src vrefp 0 package
vrefn vrefn_src 0 {vrefn}
xpkg_vrefn vrefn_src vrefn 0 package
vcm vcm_src 0 {vcm}
xpkg_vcm vcm_src vcm 0 package
xrefcap vdd 0 vrefp vrefn vcm refcap
Vss vss 0 0

* clock through a 100 ohm source with 150 ps edges, rising at 2 ns + k x 50 ns
Vclk clkin 0 pulse(0 {vdd} 2n 150p 150p 24.85n 50n)
Rclk clkin clk 100

X1 vdd vss clk p1 p1b p1e p1eb p2 p2b lat clkgen

* estimated loads: 150 ff of switch and gate inputs plus 100 ff of wire on every phase line
Cwp1 p1 0 250f
Cwp1b p1b 0 250f
Cwp1e p1e 0 250f
Cwp1eb p1eb 0 250f
Cwp2 p2 0 250f
Cwp2b p2b 0 250f
* seven comparator clock inputs (about 12 ff each) plus wire
Cwlat lat 0 150f

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(lat) i(vdd)
tran 50p 160n
let half = v(vdd)[0] / 2

* third cycle: clk rises at 102 ns, falls at 127 ns, rises again at 152 ns
let sentinel = -1
let p1e_fall = sentinel
let p1eb_rise = sentinel
let p1_fall = sentinel
let p1b_rise = sentinel
let p2_rise = sentinel
let p2b_fall = sentinel
let p2_fall = sentinel
let p2b_rise = sentinel
let p1_rise = sentinel
let p1b_fall = sentinel
let p1e_rise = sentinel
let p1eb_fall = sentinel
let p2_rise_first = sentinel
let p2_fall_last = sentinel
let lat_rise = sentinel
let lat_fall = sentinel
let clk_rise = sentinel
let p1_rise_first = sentinel

meas tran p1_rise_first when v(p1)=half rise=1 from=100n
meas tran p1e_fall when v(p1e)=half fall=1 from=110n
meas tran p1eb_rise when v(p1eb)=half rise=1 from=110n
meas tran p1_fall when v(p1)=half fall=1 from=110n
meas tran p1b_rise when v(p1b)=half rise=1 from=110n
meas tran p2_rise when v(p2)=half rise=1 from=110n
meas tran p2b_fall when v(p2b)=half fall=1 from=110n
meas tran lat_rise when v(lat)=half rise=1 from=110n
meas tran p2_fall when v(p2)=half fall=1 from=140n
meas tran p2b_rise when v(p2b)=half rise=1 from=140n
meas tran clk_rise when v(clk)=half rise=1 from=140n
meas tran lat_fall when v(lat)=half fall=1 from=140n
meas tran p1_rise when v(p1)=half rise=1 from=140n
meas tran p1b_fall when v(p1b)=half fall=1 from=140n
meas tran p1e_rise when v(p1e)=half rise=1 from=140n
meas tran p1eb_fall when v(p1eb)=half fall=1 from=140n
meas tran p2_rise_first when v(p2)=half rise=1 from=60n

let bad = 0
if p1_rise_first < 0 | p1e_fall < 0 | p1eb_rise < 0 | p1_fall < 0 | p1b_rise < 0
  let bad = 1
end
if p2_rise < 0 | p2b_fall < 0 | p2_fall < 0 | p2b_rise < 0 | p2_rise_first < 0
  let bad = 1
end
if p1_rise < 0 | p1b_fall < 0 | p1e_rise < 0 | p1eb_fall < 0
  let bad = 1
end
if lat_rise < 0 | lat_fall < 0 | clk_rise < 0
  let bad = 1
end

if bad = 0
  * a line counts as off at the later of its two edges and as on at the earlier one
  let p1e_off = p1e_fall
  if p1eb_rise > p1e_off
    let p1e_off = p1eb_rise
  end
  let p1_off_first = p1_fall
  if p1b_rise < p1_off_first
    let p1_off_first = p1b_rise
  end
  let p1_off_last = p1_fall
  if p1b_rise > p1_off_last
    let p1_off_last = p1b_rise
  end
  let p2_on = p2_rise
  if p2b_fall < p2_on
    let p2_on = p2b_fall
  end
  let p2_off = p2_fall
  if p2b_rise > p2_off
    let p2_off = p2b_rise
  end
  let p1_on = p1_rise
  if p1b_fall < p1_on
    let p1_on = p1b_fall
  end
  if p1e_rise < p1_on
    let p1_on = p1e_rise
  end
  if p1eb_fall < p1_on
    let p1_on = p1eb_fall
  end

  let lead_ns = (p1_off_first - p1e_off) * 1e9
  let gap_ns = (p2_on - p1_off_last) * 1e9
  let gap_back_ns = (p1_on - p2_off) * 1e9
  let p1_width_ns = (p1_fall - p1_rise_first) * 1e9
  let p2_width_ns = (p2_fall - p2_rise) * 1e9
  let lat_delay_ns = (lat_rise - p1e_fall) * 1e9
  let lat_reset_ns = (lat_fall - clk_rise) * 1e9
  let lat_vs_p2_ns = (p2_rise - lat_rise) * 1e9
  meas tran idd avg i(vdd) from=100n to=150n
  let power_uw = -idd * v(vdd)[0] * 1e6

  echo "lead_ns = $&lead_ns"
  echo "gap_ns = $&gap_ns"
  echo "gap_back_ns = $&gap_back_ns"
  echo "p1_width_ns = $&p1_width_ns"
  echo "p2_width_ns = $&p2_width_ns"
  echo "lat_delay_ns = $&lat_delay_ns"
  echo "lat_reset_ns = $&lat_reset_ns"
  echo "lat_to_p2_ns = $&lat_vs_p2_ns"
  echo "power_uw = $&power_uw"
else
  echo "clkgen: an edge was not found, no figures"
end
.endc

.end
