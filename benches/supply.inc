* supplies, bias and solver settings

* solver settings for whole-circuit decks
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 chgtol=1e-14 method=gear

* clock period and stimulus defaults
* Reset is released mid-track of clock 31, after the bias has started up (startup bench).
.param period=4n edge=40p fin=121.09375e6 vcm=1.0 amp=0.2 vdiff=0
.param trelease=125n

* bias current into the pin, a parameter so that rows can hold at a receiver's +-10 and +-20 %
.param ibias=50u

* supply and bias input
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias}

