* dac_array top-plate node capacitance match

* each copy drives one net at 1 MHz with every other port at ac ground
xp0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_p0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_p0 top_p0 0 dc 0.2 ac 1
xp1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_p1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_p1 top_p1 0 dc 0.2 ac 1
xp2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_p2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_p2 top_p2 0 dc 0.2 ac 1
xp3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_p3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_p3 top_p3 0 dc 0.2 ac 1
xp4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_p4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_p4 top_p4 0 dc 0.2 ac 1
xp5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_p5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_p5 top_p5 0 dc 0.2 ac 1
xp6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_p6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_p6 top_p6 0 dc 0.2 ac 1
xps 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_ps 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_ps top_ps 0 dc 0.2 ac 1
xn0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_n0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_n0 top_n0 0 dc 0.2 ac 1
xn1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_n1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_n1 top_n1 0 dc 0.2 ac 1
xn2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_n2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_n2 top_n2 0 dc 0.2 ac 1
xn3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_n3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_n3 top_n3 0 dc 0.2 ac 1
xn4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_n4 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_n4 top_n4 0 dc 0.2 ac 1
xn5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_n5 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_n5 top_n5 0 dc 0.2 ac 1
xn6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_n6 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_n6 top_n6 0 dc 0.2 ac 1
xns 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_ns 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 dac_array
vtop_ns top_ns 0 dc 0.2 ac 1
xvmeas 0 vmeas 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 dac_array
vvmeas vmeas 0 dc 0.2 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c_p0 = -1e15*imag(i(vtop_p0))/omega
let c_p1 = -1e15*imag(i(vtop_p1))/omega
let c_p2 = -1e15*imag(i(vtop_p2))/omega
let c_p3 = -1e15*imag(i(vtop_p3))/omega
let c_p4 = -1e15*imag(i(vtop_p4))/omega
let c_p5 = -1e15*imag(i(vtop_p5))/omega
let c_p6 = -1e15*imag(i(vtop_p6))/omega
let c_ps = -1e15*imag(i(vtop_ps))/omega
let c_n0 = -1e15*imag(i(vtop_n0))/omega
let c_n1 = -1e15*imag(i(vtop_n1))/omega
let c_n2 = -1e15*imag(i(vtop_n2))/omega
let c_n3 = -1e15*imag(i(vtop_n3))/omega
let c_n4 = -1e15*imag(i(vtop_n4))/omega
let c_n5 = -1e15*imag(i(vtop_n5))/omega
let c_n6 = -1e15*imag(i(vtop_n6))/omega
let c_ns = -1e15*imag(i(vtop_ns))/omega
let c_vmeas = -1e15*imag(i(vvmeas))/omega

* worst unit against its own side's mean
compose side_p values $&c_p0 $&c_p1 $&c_p2 $&c_p3 $&c_p4 $&c_p5 $&c_p6 $&c_ps
compose side_n values $&c_n0 $&c_n1 $&c_n2 $&c_n3 $&c_n4 $&c_n5 $&c_n6 $&c_ns
let mean_p = mean(side_p)
let mean_n = mean(side_n)
let worst_p = 100*vecmax(abs(side_p - mean_p))/mean_p
let worst_n = 100*vecmax(abs(side_n - mean_n))/mean_n
compose sides values $&worst_p $&worst_n
let top_match = vecmax(sides)

echo "top_p0_ff = $&c_p0"
echo "top_p1_ff = $&c_p1"
echo "top_p2_ff = $&c_p2"
echo "top_p3_ff = $&c_p3"
echo "top_p4_ff = $&c_p4"
echo "top_p5_ff = $&c_p5"
echo "top_p6_ff = $&c_p6"
echo "top_ps_ff = $&c_ps"
echo "top_n0_ff = $&c_n0"
echo "top_n1_ff = $&c_n1"
echo "top_n2_ff = $&c_n2"
echo "top_n3_ff = $&c_n3"
echo "top_n4_ff = $&c_n4"
echo "top_n5_ff = $&c_n5"
echo "top_n6_ff = $&c_n6"
echo "top_ns_ff = $&c_ns"
echo "vmeas_ff = $&c_vmeas"
echo "top_match_p_pct = $&worst_p"
echo "top_match_n_pct = $&worst_n"
echo "top_match_pct = $&top_match"
.endc

.end
