* nephold comparator
.subckt nephold_comparator inp inn strobe dec vdd vss

* strobe inverter
XMstrobe_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMstrobe_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* tail and input pair
XMtail tail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 as=3.48 ad=2.9 ps=27.48 pd=22.9
XMinp xa inp tail vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=64 as=9.57 ad=9.28 ps=85.14 pd=82.56
XMinn xb inn tail vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=64 as=9.57 ad=9.28 ps=85.14 pd=82.56

* regenerative latch
XMlatch_pa outa outb xa vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 as=2.03 ad=1.74 ps=18.06 pd=15.48
XMlatch_pb outb outa xb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 as=2.03 ad=1.74 ps=18.06 pd=15.48
XMlatch_na outa outb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16
XMlatch_nb outb outa vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16

* reset to ground
XMreset_xa xa strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMreset_xb xb strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMreset_oa outa strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMreset_ob outb strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* output buffers
XMbuf_pa clear_b outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMbuf_na clear_b outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMbuf_pb set_b outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMbuf_nb set_b outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* set-reset latch
XMsr_pset dec set_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58
XMsr_pqb dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsr_nqb dec dec_b sr_set vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMsr_nset sr_set set_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMsr_pclear dec_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58
XMsr_pq dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsr_nq dec_b dec sr_clear vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMsr_nclear sr_clear clear_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire estimates
Cwire_xa xa vss 2f
Cwire_xb xb vss 2f
Cwire_outa outa vss 2f
Cwire_outb outb vss 2f
Cwire_strobe_b strobe_b vss 3f
Cwire_dec dec vss 3f

.ends
