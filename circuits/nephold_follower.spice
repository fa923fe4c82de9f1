* nephold follower
.subckt nephold_follower hold out nbias vdd vss

* source follower, lvt in its own well with body on the source
* 44 fingers of 10 um: 0.43 mA at Vgs 0.57 V at ss_cold (gm/ID 23, build/gmid), so a 0.78 V hold
* node leaves 0.21 V on the sink. Minimum length keeps Cgd and the area low; Vth at L 0.15 is
* already higher than at long L in this kit.
* A falling step near Nyquist slews about 1.2 pF at the follower's own current. At 0.29 mA,
* with ibias 20 % low, the follower was still recovering when the switch opened at ss_hot, and
* its gate current through the switch and the source put a third harmonic of -68 dB on the
* hold node. Current and width rose together by a fifth, which keeps Vgs and the headroom.
XMf vdd hold out out sky130_fd_pr__nfet_01v8_lvt w=440 l=0.15 nf=44 as=63.8 ad=63.8 ps=484 pd=484

* sink, 14.3 times the 50 uA bias diode
* 1.9 uA/um at L 1 gives Vdsat near 0.11 V at ss_cold, inside the 0.2 V headroom.
* The 384 um2 of gate keep its flicker noise, the largest output term at L 0.5, to a third.
XMs out nbias vss vss sky130_fd_pr__nfet_01v8 w=384 l=1 nf=48 as=55.7 ad=55.7 ps=430 pd=430
.ends
