Nephold comparator trim and noise
.include $ROOT/benches/supply.inc

* followers, loads and comparator, hold nodes from the bench
.param spacing=0.4m
vinput input 0 0
bholdp holdp 0 v={vcm} + (v(input) + v(stair))/2
bholdn holdn 0 v={vcm} - (v(input) + v(stair))/2

* stairs about the input for the noise run, five levels of 24 clocks
vstairs stairs 0 0
bstair stair 0 v=v(stairs)*{spacing}*(min(floor(time*{1/(24*period)}), 4) - 2)
btemperature kelvin 0 v={temper + 273.15}
xbias ibias nbias pbias vdd vss nephold_bias
xfollowerp holdp outp nbias vdd vss nephold_follower
xfollowern holdn outn nbias vdd vss nephold_follower
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcomparator outp outn strobe dec cmp_en short short_b ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0
+ ctrimb5 ctrimb4 ctrimb3 ctrimb2 ctrimb1 ctrimb0 pbias vdd vss nephold_comparator

* strobe in hold, as the clock block drives it
vstrobe strobe 0 pulse(0 {vdd} 2.3n 60p 60p 1.6n {period})

* code, short and enable through kit inverter pairs, as the logic drives them
vcode5 code5 0 {vdd}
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

* test current into xa and out of xb while strobed, to refer a current to the input
vinject inject 0 0
binject xcomparator.xb xcomparator.xa i=v(inject)*1e-6*v(strobe)/{vdd}

* channel noise of the devices that decide, a fresh gaussian value every 10 ps
* Each device's drain noise current has a density of 4kT gamma gm(t), with gm(t) taken over
* one period of a noiseless run and repeated, and gamma 1.25, the kit's ratio for the input
* pair at 1 to 10 GHz. The values change 3 ps off the 10 ps grid of the envelopes, because a
* change that falls on a strobe edge or an envelope point leaves two breakpoints 1e-24 s apart
* and stops the transient. Keep the 10 ps grid, because the latch regenerates in a few
* picoseconds: a 20 ps grid read 308 uV at tt against 393 uV.
venv_inp envelope_inp 0 pwl(0 0 4n 0) r=0
venv_inn envelope_inn 0 pwl(0 0 4n 0) r=0
venv_pa envelope_pa 0 pwl(0 0 4n 0) r=0
venv_pb envelope_pb 0 pwl(0 0 4n 0) r=0
venv_na envelope_na 0 pwl(0 0 4n 0) r=0
venv_nb envelope_nb 0 pwl(0 0 4n 0) r=0
vrandom1 random1 0 dc 0 trrandom(2 10p 3p 1 0)
vrandom2 random2 0 dc 0 trrandom(2 10p 3p 1 0)
vrandom3 random3 0 dc 0 trrandom(2 10p 3p 1 0)
vrandom4 random4 0 dc 0 trrandom(2 10p 3p 1 0)
vrandom5 random5 0 dc 0 trrandom(2 10p 3p 1 0)
vrandom6 random6 0 dc 0 trrandom(2 10p 3p 1 0)
bnoise_inp xcomparator.tail xcomparator.xa i=v(envelope_inp)*v(random1)
bnoise_inn xcomparator.tail xcomparator.xb i=v(envelope_inn)*v(random2)
bnoise_pa xcomparator.xa xcomparator.outa i=v(envelope_pa)*v(random3)
bnoise_pb xcomparator.xb xcomparator.outb i=v(envelope_pb)*v(random4)
bnoise_na xcomparator.outa 0 i=v(envelope_na)*v(random5)
bnoise_nb xcomparator.outb 0 i=v(envelope_nb)*v(random6)

.control
set num_threads=1

* follower gain, hold differential to outputs
alter vinput dc = -2e-3
op
let low = v(outp) - v(outn)
set low = $&low
set kelvin = $&v(kelvin)
set supply = $&v(vdd)
alter vinput dc = 2e-3
op
let gain = (v(outp) - v(outn) - $low)/4e-3
set gain = $&gain
echo "follower_gain = $gain"

* threshold at the hold nodes by bisection in each case
* 1 to 3: codes 0, 32 and 63; 4: code 32 with 1 uA into xa and out of xb while strobed
foreach case 1 2 3 4
  if $case = 1
    alter vcode5 dc = 0
  end
  if $case = 2
    alter vcode5 dc = $supply
  end
  if $case = 3
    foreach bit 4 3 2 1 0
      alter vcode$bit dc = $supply
    end
  end
  if $case = 4
    foreach bit 4 3 2 1 0
      alter vcode$bit dc = 0
    end
    alter vinject dc = 1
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
  set threshold_$case = $&threshold
end
alter vinject dc = 0

* print the CPU time of each part
rusage cputime

* trim figures, referred to the lane input at the hold nodes
let step = ($threshold_1 - $threshold_3)/63*1e3
let range = ($threshold_1 - $threshold_2)*1e3
let other = ($threshold_2 - $threshold_3)*1e3
if other < range
  let range = other
end
let per_ua = ($threshold_4 - $threshold_2)*1e3/2
let threshold_mv = $threshold_2*1e3
echo "cmp_threshold_mv = $&threshold_mv"
echo "cmp_trim_step_mv = $&step"
echo "cmp_trim_range_mv = $&range"
echo "cmp_mv_per_ua = $&per_ua"
set per_ua = $&per_ua
if range < 0
  echo "Error: the comparator trim runs the wrong way"
  quit 1
end

* gm of each noisy device over one period, 1 mV above the threshold
let above = $threshold_2 + 1e-3
alter vinput dc = $&above
save v(strobe) v(xcomparator.outa) v(xcomparator.outb)
+ @m.xcomparator.xminp.msky130_fd_pr__pfet_01v8[gm] @m.xcomparator.xminn.msky130_fd_pr__pfet_01v8[gm]
+ @m.xcomparator.xmlatch_pa.msky130_fd_pr__pfet_01v8[gm] @m.xcomparator.xmlatch_pb.msky130_fd_pr__pfet_01v8[gm]
+ @m.xcomparator.xmlatch_na.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcomparator.xmlatch_nb.msky130_fd_pr__nfet_01v8_lvt[gm]
tran 1p 8n 0 1p
let spread = abs(v(xcomparator.outa) - v(xcomparator.outb))
meas tran strobed when v(strobe)=0.85 rise=2
meas tran decided when spread=0.85 cross=1 from=6n
let window_ps = (decided - strobed)*1e12
echo "cmp_decision_ps = $&window_ps"
if window_ps < 1
  echo "Error: no decision window found"
  quit 1
end
meas tran gm_input max @m.xcomparator.xminp.msky130_fd_pr__pfet_01v8[gm] from=$&strobed to=$&decided
meas tran gm_latch max @m.xcomparator.xmlatch_na.msky130_fd_pr__nfet_01v8_lvt[gm] from=$&strobed to=$&decided
let gm_input_ms = gm_input*1e3
let gm_latch_ms = gm_latch*1e3
echo "cmp_gm_input_ms = $&gm_input_ms"
echo "cmp_gm_latch_ms = $&gm_latch_ms"

* noise envelopes over the second period, sigma = sqrt(4kT gamma gm / (2 x 10 ps))
* The envelopes are zero outside 2.2 to 3.4 ns of each period, where the strobe is low or the
* decision is made, so that they set no breakpoints there.
let gm_inp = @m.xcomparator.xminp.msky130_fd_pr__pfet_01v8[gm]
let gm_inn = @m.xcomparator.xminn.msky130_fd_pr__pfet_01v8[gm]
let gm_pa = @m.xcomparator.xmlatch_pa.msky130_fd_pr__pfet_01v8[gm]
let gm_pb = @m.xcomparator.xmlatch_pb.msky130_fd_pr__pfet_01v8[gm]
let gm_na = @m.xcomparator.xmlatch_na.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_nb = @m.xcomparator.xmlatch_nb.msky130_fd_pr__nfet_01v8_lvt[gm]
linearize gm_inp gm_inn gm_pa gm_pb gm_na gm_nb
let density = 4*1.380649e-23*$kelvin*1.25/(2*10e-12)
foreach device inp inn pa pb na nb
  let gm = gm_$device
  set points = "0 0"
  let index = 0
  while index < 121
    let at = 2.2e-9 + index*10e-12
    let sigma = sqrt(density*abs(gm[6200 + 10*index]))
    set points = "$points $&at $&sigma"
    let index = index + 1
  end
  set points = "$points 3.41e-9 0 4e-9 0"
  alter venv_$device pwl = [ $points ]
end

rusage cputime
* decisions on five stairs about the threshold, noise on
alter vinput dc = $threshold_2
alter vstairs dc = 1
save v(dec) v(stair)
tran 10p 480n 0 10p
rusage cputime
wrdata comparator_noise.txt v(dec) v(stair)
echo "follower_gain $gain" > comparator_scale.txt
echo "mv_per_ua $per_ua" >> comparator_scale.txt
.endc
.end
