Nephold SFDR, power and headroom
.include $ROOT/benches/harness.inc
.include $ROOT/benches/charge.inc

* quiet inputs until the sine starts at clock 70
.param tsine=280n
vsourcep sourcep calibratep dc 0 sin(0 {amp} {fin} {tsine} 0 0)
vsourcen sourcen calibraten dc 0 sin(0 {-amp} {fin} {tsine} 0 0)

* differential offset during calibration only, to trim the lane away from midscale
* It is removed in the last clock before the sine, well after done has risen.
.param trim_offset=0
vcalibratep calibratep 0 pwl(0 {vcm+trim_offset/2} {tsine-4n} {vcm+trim_offset/2} {tsine-4n+edge} {vcm})
vcalibraten calibraten 0 pwl(0 {vcm-trim_offset/2} {tsine-4n} {vcm-trim_offset/2} {tsine-4n+edge} {vcm})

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
tran 10p 572n 0 10p
write sfdr.raw
.endc
.end
