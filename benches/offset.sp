Nephold offset before and after trim
.include $ROOT/benches/harness.inc

* shorted inputs at 1.0 V plus a bench differential term
* The term is the bisection value, or from clock 25 a ramp of 0.2 mV per clock from -6 mV.
.param vbisect=0 bisect=1 tramp=100.5n rampstep=0.2m rampstart=-6m
bdiff differential 0 v={vbisect + (time > tramp ? rampstart + rampstep*floor((time - tramp)/period) : 0)}
esourcep sourcep 0 vol={vcm + v(differential)/2}
esourcen sourcen 0 vol={vcm - v(differential)/2}

* reset held through the bisection, released mid-track in the trim run
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd*(1-bisect)})
vholdcmp hold_cmp 0 pwl(0 {vdd*bisect} 96n {vdd*bisect} {96n+edge} {vdd})

.control
set num_threads=1

* keep the transient truncation tolerance at its default
* ngspice lowers trtol to 1 for the whole circuit when XSPICE devices are present, which
* doubles the time points; reltol and the 10 ps step already bound the error.
set xtrtol=7

* bisection in reset at code 32, one decision a trial
set low = -25.6e-3
set high = 25.6e-3
repeat 9
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam vbisect = $middle
  reset
  save v(xdut.dec)
  tran 10p 16n 0 10p
  let decision = v(xdut.dec)[length(v(xdut.dec)) - 1]
  if decision > 0.9
    set high = $middle
  else
    set low = $middle
  end
end
let before = -1000*($low + $high)/2
echo "offset_before_mv = $&before"

* calibration, idle clocks, then the ramp
alterparam vbisect = 0
alterparam bisect = 0
reset
save v(xdut.dec) v(done) v(xdut.strobe) v(differential)
tran 10p 344n 0 10p
wrdata offset.txt v(xdut.dec) v(done) v(xdut.strobe) v(differential)
.endc
.end
