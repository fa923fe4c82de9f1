* nephold sampler
.subckt nephold_sampler in hold well phi_t phi_tb phi_b vdd vss

* sample onto the hold node
* The body is the well net, a p-well of its own over deep n-well, so that it can
* float in track. The hold side takes the four inner diffusion strips, which
* are drawn 0.63 um wide to keep drain and source metal apart. Doubling
* the width reaches 28 ohm at ss_hot but doubles the pedestal and takes SFDR at
* tt from 80 dB to 65 dB.
XMmain in gate hold well sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
+ as=7.56 ad=9.45 ps=29.04 pd=36.3 $ Ron 40 ohm at tt, 56 ohm at ss_hot, eight 3 um fingers in a 9.6 x 5.7 um well

* float the well in track, ground it in hold
XRbody well vss vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm typical, 128 kohm at res low
XMbody well phi_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 0.7 kohm, far below the 37 kohm of the well capacitance at 122 MHz

* store the boost
* The top plate (c0) takes the boosted node because its parasitics are smaller.
XCboot top bottom sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.51 pF, boost at least 1.46 V at ss with cap low

* recharge in hold
XMcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ as=1.74 ad=0.87 ps=13.16 pd=6.58 $ about 300 ohm at Vsg 1.71 V
XMground bottom phi_tb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ as=1.16 ad=0.58 ps=9.16 pd=4.58 $ about 120 ohm, boost spread over a record stays within 15 mV

* boost the gate in track
XMpass gate pass top top sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ as=2.32 ad=1.16 ps=17.16 pd=8.58 $ 8 um carries the drawn gate net's extra 20 fF, wider drains the top plate faster at the start of hold
XMinput bottom gate in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ as=1.16 ad=2.32 ps=8.58 pd=17.16 $ holds the bottom plate at the input while Mpass draws the gate charge from the top plate

* steer the pass gate
* In track the pass gate follows the bottom plate rather than vss, so that
* Mpass never sees more than vdd. Mstart pulls it to the grounded bottom plate
* at the start of track, before Mfollow has any gate drive. Mrelease is kept at
* minimum width because its overlap with phi_t kicks the pass gate above vdd
* when phi_t rises. Mstart was minimum width too, but the drawn pass net carries
* about 11 fF, which it took 0.3 ns to pull down, and the switch then opened
* 0.66 ns into track at ss_hot instead of the schematic's 0.43 ns.
XMrelease pass phi_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ as=0.12 ad=0.12 ps=1.42 pd=1.42
XMfollow pass gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ carries no static current
XMstart pass phi_t bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pass gate down within 0.1 ns of phi_t at ss_hot

* pull the gate down in hold
* Mcascode has its gate at vdd, so that neither device sees the boosted gate.
* Mcascode is wider than Moff and low-threshold, so that it carries the first rush
* of Moff at a small Vgs and the middle node cannot run ahead of the gate. The
* standard device of the same size let the middle node fall to 0.63 V while the
* gate still stood at 2.64 V, 2.01 V across Mcascode at ss_hot. A wider standard
* device loads the boosted gate instead (24 um cost 38 mV of boost at ss_hot with
* cap low). Note that nfet_01v8 with w=6 and two or three fingers does not load at
* ff (u0 turns negative in that bin).
XMcascode gate vdd middle vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
+ as=3.48 ad=1.74 ps=25.16 pd=12.58 $ ID/W 62 uA/um at Vgs 0.9 V ss_hot, twice the standard device
XMoff middle phi_tb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ as=2.32 ad=1.16 ps=17.16 pd=8.58 $ gate falls 90 to 10 % in 45 ps at tt

* precharge the gate in track
* Lift the gate from vdd through Mcascode at the start of track, so that Minput
* catches the bottom plate early. Charging the gate from the top plate alone
* dragged the floating bottom plate to -0.26 V at ff_cold and put 2.15 V
* across Mstart and Mrelease. Driving the gate node directly would instead put
* the boosted gate across this device's oxide when phi_t falls.
XMprecharge vdd phi_t middle vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ as=0.58 ad=1.16 ps=4.58 pd=9.16 $ gate reaches 1 V 130 ps into track at tt
.ends nephold_sampler
