Supply current with narrow spikes
.include ../../benches/charge.inc

* 1 mA steady, plus a 100 mA spike 6 ps wide every 2.13 ns
vsupply vdd 0 1.8
isteady vdd 0 1m
ispike vdd 0 pulse(0 100m 0.517n 1p 1p 5p 2.13n)

.control
set num_threads=1
option interp
tran 10p 42.6n 0 10p
wrdata supply_spike.txt v(charge) i(vsupply)
.endc
.end
