Nephold trim reach and step
.include $ROOT/benches/supply.inc

* output stage, comparator and loads, hold nodes from the bench
.include $ROOT/circuits/nephold_output.spice
.param code=32 vin=0
vholdp holdp 0 {vcm + vin/2}
vholdn holdn 0 {vcm - vin/2}
xoutput holdp holdn outp outn ibias pbias trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 done done_b vdd vss nephold_output
xcomparator outp outn strobe dec vss vss vdd vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd pbias vdd vss
+ nephold_comparator
vstrobe strobe 0 0
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* code bits through kit inverter pairs, as the logic drives them
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
vcode5 code5 0 {vdd*bit(code,5)}
vcode4 code4 0 {vdd*bit(code,4)}
vcode3 code3 0 {vdd*bit(code,3)}
vcode2 code2 0 {vdd*bit(code,2)}
vcode1 code1 0 {vdd*bit(code,1)}
vcode0 code0 0 {vdd*bit(code,0)}
vdonelow donelow 0 0
xi5a code5 vss vss vdd vdd trimb5 sky130_fd_sc_hd__inv_1
xi5b trimb5 vss vss vdd vdd trim5 sky130_fd_sc_hd__inv_1
xi4a code4 vss vss vdd vdd trimb4 sky130_fd_sc_hd__inv_1
xi4b trimb4 vss vss vdd vdd trim4 sky130_fd_sc_hd__inv_1
xi3a code3 vss vss vdd vdd trimb3 sky130_fd_sc_hd__inv_1
xi3b trimb3 vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_1
xi2a code2 vss vss vdd vdd trimb2 sky130_fd_sc_hd__inv_1
xi2b trimb2 vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_1
xi1a code1 vss vss vdd vdd trimb1 sky130_fd_sc_hd__inv_1
xi1b trimb1 vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_1
xi0a code0 vss vss vdd vdd trimb0 sky130_fd_sc_hd__inv_1
xi0b trimb0 vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_1
xida donelow vss vss vdd vdd done_b sky130_fd_sc_hd__inv_1
xidb done_b vss vss vdd vdd done sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* follower gain from a 4 mV differential step at code 32
alterparam code = 32
alterparam vin = -2e-3
reset
op
let low = v(outp) - v(outn)
set low = $&low
alterparam vin = 2e-3
reset
op
let gain = (v(outp) - v(outn) - $low)/4e-3
set gain = $&gain
echo "follower_gain = $gain"

* input that balances the outputs at every code
alterparam vin = 0
set code = 0
while $code < 64
  alterparam code = $code
  reset
  op
  let balance = -(v(outp) - v(outn))/$gain
  set balance_$code = $&balance
  let balance_mv = balance*1000
  echo "transfer code $code balance $&balance_mv mV"
  let next = $code + 1
  set code = $&next
end
let up = abs($balance_63 - $balance_32)*1000
let down = abs($balance_32 - $balance_0)*1000
* The midscale step keeps its sign, so that a code that moves the outputs the wrong way shows.
let step = ($balance_31 - $balance_32)*1000
let range = up
if down < up
  let range = down
end
echo "range_up_mv = $&up"
echo "range_down_mv = $&down"
echo "range_mv = $&range"
echo "step_mv = $&step"
.endc
.end
