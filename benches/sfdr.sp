Nephold SFDR, power and headroom
.include $ROOT/benches/harness.inc
.include $ROOT/benches/charge.inc

* quiet inputs until the sine starts at clock 51
.param tsine=204n
vsourcep sourcep 0 dc {vcm} sin({vcm} {amp} {fin} {tsine} 0 0)
vsourcen sourcen 0 dc {vcm} sin({vcm} {-amp} {fin} {tsine} 0 0)

* comparator only in calibration
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})
vholdcmp hold_cmp 0 0

.control
set num_threads=1
set filetype=binary

* output on the 10 ps grid, to keep the raw file small
option interp

* every node, for device stress from power-up
save all
tran 10p 494n 0 10p
write sfdr.raw
.endc
.end
