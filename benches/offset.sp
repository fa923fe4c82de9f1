Nephold offset before and after trim
.include $ROOT/benches/harness.inc

* shorted inputs at 1.0 V plus a bench differential ramp
* In reset, clocks 4 to 28 step from -24 mV by 2 mV a clock. After calibration, clocks 49 to 109
* step from -6 mV by 0.2 mV a clock. Each level changes 0.5 ns into track.
.param before_start=16.5n before_end=124.5n after_start=196.5n
bdiff differential 0 v={time < before_end
+ ? -24m + 2m*min(max(floor((time - before_start)/period), 0), 24)
+ : (time < after_start ? 0 : -6m + 0.2m*floor((time - after_start)/period))}
esourcep sourcep 0 vol={vcm + v(differential)/2}
esourcen sourcen 0 vol={vcm - v(differential)/2}

* comparator strobed in reset, idle after calibration, strobed again for the last ramp
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})
vholdcmp hold_cmp 0 pwl(0 {vdd} 124.5n {vdd} {124.5n+edge} 0 192n 0 {192n+edge} {vdd})

.control
set num_threads=1

save v(xdut.dec) v(done) v(xdut.strobe) v(differential)
tran 10p 440n 0 10p
wrdata offset.txt v(xdut.dec) v(done) v(xdut.strobe) v(differential)
.endc
.end
