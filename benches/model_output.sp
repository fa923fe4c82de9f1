Nephold output stage figures for the model
* Included after the corner's models and the listed cells by benches/model.py.

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.param vcm=1.0 code=32 donelevel=1

* supply and bias input
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 50u

* both hold nodes from the bench, at one level
vholdp holdp 0 dc {vcm} ac 1
eholdn holdn 0 holdp 0 1

* output stage, comparator and loads
xoutput holdp holdn outp outn ibias pbias trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 done done_b vdd vss nephold_output
xcomparator outp outn strobe dec vss vss vdd vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd pbias vdd vss
+ nephold_comparator
vstrobe strobe 0 0
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* code bits and done through kit inverter pairs, as the logic drives them
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
vcode5 code5 0 {vdd*bit(code,5)}
vcode4 code4 0 {vdd*bit(code,4)}
vcode3 code3 0 {vdd*bit(code,3)}
vcode2 code2 0 {vdd*bit(code,2)}
vcode1 code1 0 {vdd*bit(code,1)}
vcode0 code0 0 {vdd*bit(code,0)}
vdone donein 0 {vdd*donelevel}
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
xida donein vss vss vdd vdd done_b sky130_fd_sc_hd__inv_1
xidb done_b vss vss vdd vdd done sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* follower transfer over the hold range, code 32 with done high
dc vholdp 0.6 1.4 0.005
wrdata transfer.txt v(outp) v(outn)
destroy all

* differential output at codes 31 and 32, hold nodes at the common mode
foreach code 31 32
  alterparam code = $code
  reset
  op
  let differential = v(outp) - v(outn)
  echo "differential_$code = $&differential"
  destroy all
end

* output noise in track from 1 kHz to 100 GHz, code 32
alterparam code = 32
reset
noise v(outp,outn) vholdp dec 20 1k 100g
setplot noise2
echo "output_noise_v = $&onoise_total"
.endc
.end
