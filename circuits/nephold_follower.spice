* nephold follower
.subckt nephold_follower hold out nbias vdd vss

* source follower, lvt in its own well with body on the source
* 36 fingers of 10 um: 0.36 mA at Vgs 0.57 V at ss_cold (gm/ID 24, build/gmid), so a 0.78 V hold
* node leaves 0.21 V on the sink. Minimum length keeps Cgd and the area low; Vth at L 0.15 is
* already higher than at long L in this kit.
XMf vdd hold out out sky130_fd_pr__nfet_01v8_lvt w=360 l=0.15 nf=36 as=52.2 ad=52.2 ps=396 pd=396

* sink, 12 times the 50 uA bias diode
* 1.6 uA/um at L 1 gives gm/ID 14 and Vdsat near 0.13 V at tt, inside the 0.2 V headroom.
* The 384 um2 of gate keep its flicker noise, the largest output term at L 0.5, to a third.
XMs out nbias vss vss sky130_fd_pr__nfet_01v8 w=384 l=1 nf=48 as=55.7 ad=55.7 ps=430 pd=430

* estimated wiring
Cwire_hold hold vss 4f
Cwire_out out vss 10f
.ends
