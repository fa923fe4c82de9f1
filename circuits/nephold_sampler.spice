* nephold sampler
.subckt nephold_sampler in hold well phi_t phi_tb phi_b vdd vss

* main switch
* Its body is the well net, a p-well of its own over deep n-well, so that the
* well can float in track. The hold side takes the four inner strips.
XMmain in gate hold well sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8
+ as=3.48 ad=4.35 ps=26.32 pd=32.9 $ Ron 22 ohm at ss_hot with 1.45 V boost, 8 fingers of 3 um fit an 8 x 8 um well

* body floating
XRbody well vss vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm typical, 128 kohm at res low
XMbody well phi_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 0.7 kohm in hold, far below the 37 kohm of the well capacitance at 122 MHz

* bootstrap capacitor
* The top plate (c0) takes the boosted node because its own parasitics are smaller.
XCboot top bottom sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.51 pF, keeps the boost at 1.45 V at ss with cap low

* charge in hold
XMcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ as=1.74 ad=0.87 ps=13.16 pd=6.58 $ with Mground, recharges 0.5 pF within 2 ns at ss_cold
XMground bottom phi_tb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ as=1.16 ad=0.58 ps=9.16 pd=4.58 $ about 120 ohm at Vgs 1.71 V

* boost in track
XMpass gate pass top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ as=1.16 ad=0.58 ps=9.16 pd=4.58 $ charges about 80 fF of gate node in 40 ps
XMinput bottom gate in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ as=1.16 ad=0.58 ps=9.16 pd=4.58 $ only charges the bottom plate parasitics, small to spare the input node

* pass gate control
* In track the pass gate follows the bottom plate rather than vss, so that the
* pass pfet never sees more than vdd. Mstart pulls it to the grounded bottom
* plate at the start of track, before Mfollow has any gate drive.
XMrelease pass phi_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum drive, only turns Mpass off in hold
XMfollow pass gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, carries no static current
XMstart pass phi_t bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, carries no static current

* cascoded gate pull-down
* The upper device has its gate at vdd, so that neither sees the boosted gate
* voltage across it.
XMcascode gate vdd middle vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ as=1.74 ad=0.87 ps=13.16 pd=6.58 $ ID/W 0.36 mA/um at Vgs 1.71 V ss_hot, gate node falls 1.5 V in about 50 ps
XMoff middle phi_tb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ as=1.74 ad=0.87 ps=13.16 pd=6.58 $ same as Mcascode

* wire loads
Cwire_gate gate vss 4f
Cwire_top top vss 2f
Cwire_bottom bottom vss 6f
Cwire_nwell top vss 4f $ n-well of Mcharge and Mpass, which sits at the top plate
Cwire_well well vss 2f
Cwire_pass pass vss 1f
.ends nephold_sampler
