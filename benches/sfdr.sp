Nephold SFDR, power and headroom
.include $ROOT/benches/harness.inc

* quiet inputs until the sine starts at clock 24
.param tsine=96n
vsourcep sourcep 0 dc {vcm} sin({vcm} {amp} {fin} {tsine} 0 0)
vsourcen sourcen 0 dc {vcm} sin({vcm} {-amp} {fin} {tsine} 0 0)

* release reset mid-track after four clocks, comparator only in calibration
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})
vholdcmp hold_cmp 0 0

.control
set num_threads=1
save v(outp) v(outn) v(done) i(vsupply) v(ibias) v(xdut.holdp) v(xdut.holdn) v(xdut.strobe)
tran 10p 384n 0 10p
wrdata sfdr.txt v(outp) v(outn) v(done) i(vsupply) v(ibias) v(xdut.strobe)
.endc
.end
