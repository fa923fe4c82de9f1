Nephold comparator trim step for the model
* Included after the corner's models and the listed cells by benches/model.py.

* supply and bias input
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 50u

* followers, loads and comparator, hold nodes from the bench
vinput input 0 0
bholdp holdp 0 v=1.0 + v(input)/2
bholdn holdn 0 v=1.0 - v(input)/2
xbias ibias nbias pbias vdd vss nephold_bias
xfollowerp holdp outp nbias vdd vss nephold_follower
xfollowern holdn outn nbias vdd vss nephold_follower
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcomparator outp outn strobe dec cmp_en short short_b ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0
+ ctrimb5 ctrimb4 ctrimb3 ctrimb2 ctrimb1 ctrimb0 pbias vdd vss nephold_comparator

* strobe in hold, as the clock block drives it
vstrobe strobe 0 pulse(0 {vdd} 2.3n 60p 60p 1.6n 4n)

* code, short and enable through kit inverter pairs, as the logic drives them
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vshort shortin 0 0
venable enable 0 {vdd}
xi5a code5 vss vss vdd vdd ctrimb5 sky130_fd_sc_hd__inv_1
xi5b ctrimb5 vss vss vdd vdd ctrim5 sky130_fd_sc_hd__inv_1
xi4a code4 vss vss vdd vdd ctrimb4 sky130_fd_sc_hd__inv_1
xi4b ctrimb4 vss vss vdd vdd ctrim4 sky130_fd_sc_hd__inv_1
xi3a code3 vss vss vdd vdd ctrimb3 sky130_fd_sc_hd__inv_1
xi3b ctrimb3 vss vss vdd vdd ctrim3 sky130_fd_sc_hd__inv_1
xi2a code2 vss vss vdd vdd ctrimb2 sky130_fd_sc_hd__inv_1
xi2b ctrimb2 vss vss vdd vdd ctrim2 sky130_fd_sc_hd__inv_1
xi1a code1 vss vss vdd vdd ctrimb1 sky130_fd_sc_hd__inv_1
xi1b ctrimb1 vss vss vdd vdd ctrim1 sky130_fd_sc_hd__inv_1
xi0a code0 vss vss vdd vdd ctrimb0 sky130_fd_sc_hd__inv_1
xi0b ctrimb0 vss vss vdd vdd ctrim0 sky130_fd_sc_hd__inv_1
xisa shortin vss vss vdd vdd short_b sky130_fd_sc_hd__inv_1
xisb short_b vss vss vdd vdd short sky130_fd_sc_hd__inv_1
xiea enable vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1
xieb enable_b vss vss vdd vdd cmp_en sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
set supply = $&v(vdd)

* threshold at the hold nodes by bisection, at codes 0 and 63
foreach code 0 63
  if $code = 63
    foreach bit 5 4 3 2 1 0
      alter vcode$bit dc = $supply
    end
  end
  set low = -40m
  set high = 40m
  repeat 12
    let middle = ($low + $high)/2
    set middle = $&middle
    alter vinput dc = $middle
    save v(dec)
    tran 10p 4.2n 0 10p
    meas tran decision find v(dec) at=4.1n
    if decision > 0.85
      set high = $middle
    else
      set low = $middle
    end
  end
  let threshold = ($low + $high)/2
  set threshold_$code = $&threshold
end

* mean step over the codes, referred to the hold nodes
let step = ($threshold_0 - $threshold_63)/63*1e3
echo "cmp_trim_step_mv = $&step"
.endc
.end
