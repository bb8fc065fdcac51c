flash comparators on the ladder: offset, decision time, kickback

.include $ROOT/benches/package.spice

.options method=gear reltol=1e-4 rshunt=1e12

* pins through the package, decoupled on chip
Vdd vdd_src 0 {vdd}
xpkg_vdd vdd_src vdd 0 package
Vbias vddb 0 {vdd}
Vrp vrefp_src 0 {vrefp}
xpkg_vrefp vrefp_src vrefp 0 package
Vrn vrefn_src 0 {vrefn}
xpkg_vrefn vrefn_src vrefn 0 package
Vcm vcm_src 0 {vcm}
xpkg_vcm vcm_src vcm 0 package
xrefcap vdd 0 vrefp vrefn vcm refcap

* unit diode of the bias cell
Ibias vddb vbn 10u
XMbias vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

Xladder 0 vrefp vrefn t3p t2p t1p t0 t1n t2n t3n ladder

* latch clock: high from the phase 1e fall (4 ns) to the next clk rise (30 ns)
Vlat latin 0 pulse(0 {vdd} 4n 150p 150p 25.85n 50n)
Rlat latin lat 100
Cwlat lat 0 60f

* overdrive square wave, switched 2 ns into each phase 1, scaled by odamp
Vodsq odsq 0 pulse(-1 1 32n 100p 100p 49.9n 100n)
Vodamp odamp 0 dc 0

* each input is the ff_sum top plate: 400 ff from low-impedance drivers
.subckt drive th od amp vcm inp inn
Bp drvp 0 v = v(vcm) + 0.5 * (v(th) + v(amp) * v(od))
Bn drvn 0 v = v(vcm) - 0.5 * (v(th) + v(amp) * v(od))
Rsp drvp midp 100
Rsn drvn midn 100
Csp midp inp 400f
Csn midn inn 400f
Rdcp midp inp 1g
Rdcn midn inn 1g
.ends

Vt0 th0 0 dc 0
Vt1 th1 0 dc 0
Vt2 th2 0 dc 0
Vt3 th3 0 dc 0
Vt4 th4 0 dc 0
Vt5 th5 0 dc 0
Vt6 th6 0 dc 0
Xd0 th0 odsq odamp vcm inp0 inn0 drive
Xd1 th1 odsq odamp vcm inp1 inn1 drive
Xd2 th2 odsq odamp vcm inp2 inn2 drive
Xd3 th3 odsq odamp vcm inp3 inn3 drive
Xd4 th4 odsq odamp vcm inp4 inn4 drive
Xd5 th5 odsq odamp vcm inp5 inn5 drive
Xd6 th6 odsq odamp vcm inp6 inn6 drive

* k = -3 .. +3; a negative k takes its references crossed
X0 vdd 0 inp0 inn0 t3n t3p lat out0 vbn comparator
X1 vdd 0 inp1 inn1 t2n t2p lat out1 vbn comparator
X2 vdd 0 inp2 inn2 t1n t1p lat out2 vbn comparator
X3 vdd 0 inp3 inn3 t0 t0 lat out3 vbn comparator
X4 vdd 0 inp4 inn4 t1p t1n lat out4 vbn comparator
X5 vdd 0 inp5 inn5 t2p t2n lat out5 vbn comparator
X6 vdd 0 inp6 inn6 t3p t3n lat out6 vbn comparator

* estimated loads: two dac_unit d inputs, the spare mux and the pin buffer, plus wire
Cwout0 out0 0 30f
Cwout1 out1 0 30f
Cwout2 out2 0 30f
Cwout3 out3 0 30f
Cwout4 out4 0 30f
Cwout5 out5 0 30f
Cwout6 out6 0 30f

* hold every set-reset latch in a defined state for the operating point; a metastable latch
* resolving during the first decision would corrupt it
.ic v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd}
.ic v(x3.q)=0 v(x3.qb)={vdd} v(x4.q)=0 v(x4.qb)={vdd} v(x5.q)=0 v(x5.qb)={vdd}
.ic v(x6.q)=0 v(x6.qb)={vdd}

.control
set num_threads=1
let half = 0
let thr = vector(7) * 0
let lo = vector(7) * 0
let hi = vector(7) * 0
let mid = vector(7) * 0
let outs = vector(7) * 0
let drop = vector(7) * 0
let offs = vector(7) * 0
let dec = vector(21) * 0
let slow = vector(21) * 0
let sag = vector(7) * 0
let tau = vector(21) * 0
let preamp_ua = 0
let step = 0
let k = 0
let m = 0
let bad = 0
let lad_ua = 0
let tap_err = 0
let kick = -1
let share = -1
let idd = 0
let ideal = 0
let d = -1

* references and ladder
op
let half = v(vdd) / 2
let thr[0] = v(t3n) - v(t3p)
let thr[1] = v(t2n) - v(t2p)
let thr[2] = v(t1n) - v(t1p)
let thr[3] = 0
let thr[4] = v(t1p) - v(t1n)
let thr[5] = v(t2p) - v(t2n)
let thr[6] = v(t3p) - v(t3n)
let lad_ua = -i(vrp) * 1e6
* the ladder is drawn for 12.5 mv a tap, so thresholds step by 25 mv differentially
let ideal = 25m
let k = 0
while k < 7
  let e = abs(thr[k] - (k - 3) * ideal)
  if e > tap_err
    let tap_err = e
  end
  let k = k + 1
end
let e = abs(v(t0) - v(vcm))
if e > tap_err
  let tap_err = e
end

* trip points: bisection over +-25 mv around each threshold to 3 uv, one decision a step
let lo = thr - 25m
let hi = thr + 25m
let step = 0
while step < 14
  let mid = (lo + hi) / 2
  let m = mid[0]
  alter vt0 dc = $&m
  let m = mid[1]
  alter vt1 dc = $&m
  let m = mid[2]
  alter vt2 dc = $&m
  let m = mid[3]
  alter vt3 dc = $&m
  let m = mid[4]
  alter vt4 dc = $&m
  let m = mid[5]
  alter vt5 dc = $&m
  let m = mid[6]
  alter vt6 dc = $&m
  tran 50p 8n
  let outs[0] = v(out0)[length(v(out0)) - 1]
  let outs[1] = v(out1)[length(v(out1)) - 1]
  let outs[2] = v(out2)[length(v(out2)) - 1]
  let outs[3] = v(out3)[length(v(out3)) - 1]
  let outs[4] = v(out4)[length(v(out4)) - 1]
  let outs[5] = v(out5)[length(v(out5)) - 1]
  let outs[6] = v(out6)[length(v(out6)) - 1]
  let drop[0] = mid[0] - (v(inp0)[0] - v(inn0)[0])
  let drop[1] = mid[1] - (v(inp1)[0] - v(inn1)[0])
  let drop[2] = mid[2] - (v(inp2)[0] - v(inn2)[0])
  let drop[3] = mid[3] - (v(inp3)[0] - v(inn3)[0])
  let drop[4] = mid[4] - (v(inp4)[0] - v(inn4)[0])
  let drop[5] = mid[5] - (v(inp5)[0] - v(inn5)[0])
  let drop[6] = mid[6] - (v(inp6)[0] - v(inn6)[0])
  let k = 0
  while k < 7
    if outs[k] > half
      let hi[k] = mid[k]
    else
      let lo[k] = mid[k]
    end
    let k = k + 1
  end
  let step = step + 1
end
* the 1 gohm bias resistors leave a small dc error at each input node (gate leakage, rshunt),
* so offsets are taken at the node itself
let offs = (lo + hi) / 2 - drop - thr
let k = 0
while k < 7
  if abs(offs[k]) > 24m
    let bad = 1
  end
  let k = k + 1
end

* decision time: 1 mv beyond each trip point, alternating, so every output toggles
let mid = (lo + hi) / 2
let m = mid[0]
alter vt0 dc = $&m
let m = mid[1]
alter vt1 dc = $&m
let m = mid[2]
alter vt2 dc = $&m
let m = mid[3]
alter vt3 dc = $&m
let m = mid[4]
alter vt4 dc = $&m
let m = mid[5]
alter vt5 dc = $&m
let m = mid[6]
alter vt6 dc = $&m
alter vodamp dc = 1m
tran 50p 160n
let k = 0
foreach n 0 1 2 3 4 5 6
  let d = -1
  meas tran d trig v(lat) val=half rise=1 td=40n targ v(out$n) val=half rise=1 td=40n
  let dec[k] = d
  let d = -1
  meas tran d trig v(lat) val=half rise=1 td=90n targ v(out$n) val=half fall=1 td=90n
  let dec[k + 1] = d
  let d = -1
  meas tran d trig v(lat) val=half rise=1 td=140n targ v(out$n) val=half rise=1 td=140n
  let dec[k + 2] = d
  let k = k + 3
end
let k = 0
while k < 21
  if dec[k] <= 0
    let bad = 1
  end
  if dec[k] > 20n
    let bad = 1
  end
  let k = k + 1
end

* kickback on the middle comparator's input, after the 54 ns decision
let vin = v(inp3) - v(inn3)
let vdrv = v(xd3.midp) - v(xd3.midn)
let kick = -1
meas tran v0 find vin at=53.9n
meas tran vmax max vin from=53.9n to=58n
meas tran vmin min vin from=53.9n to=58n
let kick = vmax - v0
if v0 - vmin > kick
  let kick = v0 - vmin
end

* input attenuation of the 400 ff source by the comparator input
meas tran a0 find vin at=31.9n
meas tran a1 find vin at=40n
meas tran b0 find vdrv at=31.9n
meas tran b1 find vdrv at=40n
let share = 1 - (a1 - a0) / (b1 - b0)

meas tran idd avg i(vdd) from=32n to=52n
let preamp_ua = -idd / 7 * 1e6

* regeneration time constant from the decision times at 1 mv and 100 uv beyond each trip point, since the kickback of a decision moves the input by tens of uv
alter vodamp dc = 100u
tran 50p 160n
let k = 0
foreach n 0 1 2 3 4 5 6
  let d = -1
  meas tran d trig v(lat) val=half rise=1 td=40n targ v(out$n) val=half rise=1 td=40n
  let slow[k] = d
  let d = -1
  meas tran d trig v(lat) val=half rise=1 td=90n targ v(out$n) val=half fall=1 td=90n
  let slow[k + 1] = d
  let d = -1
  meas tran d trig v(lat) val=half rise=1 td=140n targ v(out$n) val=half rise=1 td=140n
  let slow[k + 2] = d
  let k = k + 3
end
let k = 0
while k < 21
  if slow[k] <= dec[k]
    let bad = 1
  end
  let k = k + 1
end
let tau = (slow - dec) / ln(10)

* both buffers sag while the latch outputs rise together, most on a close decision; the hold latch must not see it
let upper = (v(x0.spb) + v(x0.snb) + abs(v(x0.spb) - v(x0.snb))) / 2
let sag[0] = v(vdd)[length(v(vdd)) - 1] - vecmin(upper)
let upper = (v(x1.spb) + v(x1.snb) + abs(v(x1.spb) - v(x1.snb))) / 2
let sag[1] = v(vdd)[length(v(vdd)) - 1] - vecmin(upper)
let upper = (v(x2.spb) + v(x2.snb) + abs(v(x2.spb) - v(x2.snb))) / 2
let sag[2] = v(vdd)[length(v(vdd)) - 1] - vecmin(upper)
let upper = (v(x3.spb) + v(x3.snb) + abs(v(x3.spb) - v(x3.snb))) / 2
let sag[3] = v(vdd)[length(v(vdd)) - 1] - vecmin(upper)
let upper = (v(x4.spb) + v(x4.snb) + abs(v(x4.spb) - v(x4.snb))) / 2
let sag[4] = v(vdd)[length(v(vdd)) - 1] - vecmin(upper)
let upper = (v(x5.spb) + v(x5.snb) + abs(v(x5.spb) - v(x5.snb))) / 2
let sag[5] = v(vdd)[length(v(vdd)) - 1] - vecmin(upper)
let upper = (v(x6.spb) + v(x6.snb) + abs(v(x6.spb) - v(x6.snb))) / 2
let sag[6] = v(vdd)[length(v(vdd)) - 1] - vecmin(upper)

if bad = 0
  let offset_mv = offs[3] * 1e3
  let offset_max_mv = vecmax(abs(offs)) * 1e3
  let offset_rms_mv = sqrt(mean(offs * offs)) * 1e3
  let decision_ns = vecmax(dec) * 1e9
  let regen_tau_ps = vecmax(tau) * 1e12
  let buffer_sag_mv = vecmax(sag) * 1e3
  let kickback_mv = kick * 1e3
  let input_share_pct = share * 100
  let ladder_ua = lad_ua
  let tap_err_mv = tap_err * 1e3
  echo "offset_mv = $&offset_mv"
  echo "offset_max_mv = $&offset_max_mv"
  echo "offset_rms_mv = $&offset_rms_mv"
  echo "decision_ns = $&decision_ns"
  echo "regen_tau_ps = $&regen_tau_ps"
  echo "buffer_sag_mv = $&buffer_sag_mv"
  echo "kickback_mv = $&kickback_mv"
  echo "input_share_pct = $&input_share_pct"
  echo "preamp_ua = $&preamp_ua"
  echo "ladder_ua = $&ladder_ua"
  echo "tap_err_mv = $&tap_err_mv"
else
  echo "comparator: a trip point or a decision was not found, no figures"
end
.endc

.end
