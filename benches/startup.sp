Nephold bias start-up
.include $ROOT/circuits/nephold_top.spice

* solver settings for whole-circuit decks
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 chgtol=1e-14 method=gear
.param period=4n edge=40p vcm=1.0
.param ramp=4n

* supply, bias input and inputs ramp up together from zero
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0
ibias vdd ibias pwl(0 0 {ramp} 50u)
vsourcep sourcep 0 pwl(0 0 {ramp} {vcm})
vsourcen sourcen 0 pwl(0 0 {ramp} {vcm})
rsourcep sourcep vinp 50
rsourcen sourcen vinn 50

* clock from the end of the ramp, high for track
vclock clocksource 0 pulse(0 {vdd} {ramp} {edge} {edge} {period/2-edge} {period})
rclock clocksource clk 50

xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xdut vinp vinn outp outn clk ibias rst_n hold_cmp done code5 code4 code3 code2 code1 code0 vdd vss nephold_top

* reset throughout, comparator idle
vreset rst_n 0 0
vholdcmp hold_cmp 0 0

.control
set num_threads=1

* start from a dead circuit
save v(xdut.xoutput.nbias) v(xdut.pbias)
tran 10p 200n 0 10p

* final values from the end of the record, which must be flat over its last 40 ns
let last = length(time) - 1
let final_n = v(xdut.xoutput.nbias)[last]
let final_p = v(xdut.pbias)[last]
meas tran early_n find v(xdut.xoutput.nbias) at=160n
meas tran early_p find v(xdut.pbias) at=160n
let drift = max(abs(early_n/final_n - 1), abs(early_p/final_p - 1))
echo "final_nbias_v = $&final_n"
echo "final_pbias_v = $&final_p"
echo "end_drift = $&drift"
if drift > 1e-3
  echo "Error: the bias has not settled by the end of the record"
  quit 1
end

* last time that either node is outside 0.5 % of its final value
let apart_n = abs(v(xdut.xoutput.nbias)/final_n - 1)
let apart_p = abs(v(xdut.pbias)/final_p - 1)
let apart = (apart_n + apart_p + abs(apart_n - apart_p))/2
meas tran settle when apart=5e-3 cross=last
let settle_ns = settle*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
