Nephold offset before and after trim
.include $ROOT/benches/harness.inc

* shorted inputs at 1.0 V plus a bench differential ramp
* In reset, clocks 4 to 28 step from -24 mV by 2 mV a clock. After calibration, clocks 75 to 115
* step from -4 mV by 0.2 mV a clock. Each level changes 0.5 ns into track.
.param before_start=16.5n before_end=124.5n after_start=300.5n
bramp ramp 0 v={time < before_end
+ ? -24m + 2m*min(max(floor((time - before_start)/period), 0), 24)
+ : (time < after_start ? 0 : -4m + 0.2m*floor((time - after_start)/period))}

* decision noise during calibration, off with noise=0
* Each clock draws a fresh input-referred lane noise and a fresh comparator noise, both
* gaussian and seeded. The lane's is the .noise estimate at ss_hot (212.6 uV at the outputs)
* over the follower gain there. The comparator's is a current between its integrating nodes,
* the largest that the comparator bench reads over the corners (1.44 uA at ff_cold), which
* errs high at the others.
* The values change 3 ps after the ramp's levels, off the clock's breakpoints.
.param noise=1 lane_noise=0.225m comparator_noise=1.44u
.param noise_start=125n noise_end=278.5n
vlanenoise lanenoise 0 dc 0 trrandom(2 {period} 0.503n 1 0)
vcomparatornoise comparatornoise 0 dc 0 trrandom(2 {period} 0.503n 1 0)
bnoisewindow noisewindow 0 v={noise*(time > noise_start)*(time < noise_end)}
bdiff differential 0 v={v(ramp) + lane_noise*v(lanenoise)*v(noisewindow)}
bcomparatornoise xdut.xcomparator.xb xdut.xcomparator.xa
+ i={comparator_noise*v(comparatornoise)*v(noisewindow)*v(xdut.strobe)/vdd}
esourcep sourcep 0 vol={vcm + v(differential)/2}
esourcen sourcen 0 vol={vcm - v(differential)/2}

* comparator strobed in reset, idle after calibration, strobed again for the last ramp
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})
vholdcmp hold_cmp 0 pwl(0 {vdd} 124.5n {vdd} {124.5n+edge} 0 296n 0 {296n+edge} {vdd})

.control
set num_threads=1

save v(xdut.dec) v(done) v(xdut.strobe) v(ramp) v(outp) v(outn) v(noisewindow) v(xdut.pbias)
tran 10p 464n 0 10p
meas tran decision_noise max v(noisewindow)
wrdata offset.txt v(xdut.dec) v(done) v(xdut.strobe) v(ramp) v(outp) v(outn) v(xdut.pbias)
.endc
.end
