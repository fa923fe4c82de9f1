Nephold offset after a temperature change
.include $ROOT/benches/harness.inc
.include $ROOT/benches/codeties.inc

* The first transient calibrates at the corner's temperature, with the decision noise of
* the offset bench. The second holds both codes, moves to the other end of the range
* (85 C from below 42.5 C, 0 C from above) and reads the offsets there. Both transients
* keep the run's mismatch draw.

* ties for the comparator's code, open during the first transient
rtiectrimb5 xdut.ctrimb5 tiectrimb5 1e12
rtiectrimb4 xdut.ctrimb4 tiectrimb4 1e12
rtiectrimb3 xdut.ctrimb3 tiectrimb3 1e12
rtiectrimb2 xdut.ctrimb2 tiectrimb2 1e12
rtiectrimb1 xdut.ctrimb1 tiectrimb1 1e12
rtiectrimb0 xdut.ctrimb0 tiectrimb0 1e12
vtiectrimb5 tiectrimb5 0 0
vtiectrimb4 tiectrimb4 0 0
vtiectrimb3 tiectrimb3 0 0
vtiectrimb2 tiectrimb2 0 0
vtiectrimb1 tiectrimb1 0 0
vtiectrimb0 tiectrimb0 0 0

* shorted inputs at 1.0 V, and in the second transient a ramp from clock 15
* The ramp steps from -16 mV by 0.5 mV a clock, each level 0.5 ns into track, wide enough for
* a lane trimmed far from midscale.
.param ramp_start=60.5n
vsecond second 0 0
bramp ramp 0 v={v(second) * (time < ramp_start ? 0 : -16m + 0.5m*floor((time - ramp_start)/period))}

* input offset in both transients, which stands in for a lane's own offset to trim a lane
* away from midscale
.param trim_offset=0

* decision noise during calibration, as in the offset bench
.param noise=1 lane_noise=0.225m comparator_noise=1.44u
.param noise_start=125n noise_end=278.5n
vlanenoise lanenoise 0 dc 0 trrandom(2 {period} 0.503n 1 0)
vcomparatornoise comparatornoise 0 dc 0 trrandom(2 {period} 0.503n 1 0)
bnoisewindow noisewindow 0 v={noise*(1 - v(second))*(time > noise_start)*(time < noise_end)}
bdiff differential 0 v={trim_offset + v(ramp) + lane_noise*v(lanenoise)*v(noisewindow)}
bcomparatornoise xdut.xcomparator.xb xdut.xcomparator.xa
+ i={comparator_noise*v(comparatornoise)*v(noisewindow)*v(xdut.strobe)/vdd}
esourcep sourcep 0 vol={vcm + v(differential)/2}
esourcen sourcen 0 vol={vcm - v(differential)/2}
bcelsius celsius 0 v={temper}

* reset released in the first transient only, comparator idle until the second's ramp
breset rst_n 0 v={vdd*(1 - v(second))*min(max((time - trelease)/edge, 0), 1)}
bholdcmp hold_cmp 0 v={vdd*v(second)*min(max((time - 56n)/edge, 0), 1)}

.control
set num_threads=1

* calibrate
save v(done) v(xdut.dec) v(outp) v(outn) v(xdut.strobe) v(noisewindow) v(celsius)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.trimb5) v(xdut.trimb4) v(xdut.trimb3) v(xdut.trimb2) v(xdut.trimb1) v(xdut.trimb0) v(xdut.done_b)
+ v(xdut.ctrimb5) v(xdut.ctrimb4) v(xdut.ctrimb3) v(xdut.ctrimb2) v(xdut.ctrimb1) v(xdut.ctrimb0)
tran 10p 296n 0 10p
meas tran decision_noise max v(noisewindow)
let calibrated_c = v(celsius)[0]
echo "calibrated_c = $&calibrated_c"
wrdata drift_calibration.txt v(done) v(outp) v(outn) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* hold both codes and done at their levels
let last = length(time) - 1
.include $ROOT/benches/codehold.inc
foreach node ctrimb5 ctrimb4 ctrimb3 ctrimb2 ctrimb1 ctrimb0
  let level = v(xdut.$node)[last]
  alter vtie$node dc = $&level
  alter rtie$node = 1
end

* move to the other end of the range, in reset, and read there
if calibrated_c < 42.5
  option temp = 85
else
  option temp = 0
end
alter vsecond dc = 1
save v(xdut.dec) v(xdut.strobe) v(ramp) v(outp) v(outn) v(celsius) v(done)
tran 10p 320n 0 10p
let read_c = v(celsius)[0]
echo "read_c = $&read_c"
wrdata drift.txt v(xdut.dec) v(xdut.strobe) v(ramp) v(outp) v(outn)
.endc
.end
