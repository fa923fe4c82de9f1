* nephold comparator
.subckt nephold_comparator inp inn strobe dec vdd vss

* invert strobe
XMstrobe_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ reset starts 0.13 ns after strobe falls at ss_cold, not critical
XMstrobe_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ pulls the tail and reset gates (about 60 fF) down 36 ps after strobe at ss_cold

* integrate input
XMtail tail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 as=5.22 ad=4.64 ps=41.22 pd=36.64 $ little droop under the pair current, 0.5 mV decides in 0.51 ns at ss_cold and cm 0.55 V
XMinp xa inp tail vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=64 as=9.57 ad=9.28 ps=85.14 pd=82.56 $ 9.6 um2 for 2.7 mV pair sigma, 1 um fingers for the lowest |Vt| (0.80 V at ss_cold, Vsg 0.9 V at cm 0.8 V)
XMinn xb inn tail vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=64 as=9.57 ad=9.28 ps=85.14 pd=82.56 $ matches XMinp

* regenerate
XMlatch_pa outa outb xa vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 as=2.03 ad=1.74 ps=18.06 pd=15.48 $ 0.29 of its Vt shift reaches the input, 1.8 mV sigma, 1 um fingers for |Vt|
XMlatch_pb outb outa xb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 as=2.03 ad=1.74 ps=18.06 pd=15.48 $ matches XMlatch_pa
XMlatch_na outa outb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16 $ lvt starts regeneration at a lower output level, 0.11 to the input, 0.8 mV sigma
XMlatch_nb outb outa vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16 $ matches XMlatch_na

* reset to ground
XMreset_xa xa strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ node below 10 mV 1.3 ns after strobe falls at ss_cold, small drain on the node
XMreset_xb xb strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matches XMreset_xa
XMreset_oa outa strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ node below 10 mV 1.0 ns after strobe falls at ss_cold
XMreset_ob outb strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matches XMreset_oa

* buffer latch outputs
* The losing output rises with the winner to about 0.7 V before it falls back, so the
* buffers switch high (0.81 V at ss_cold) to keep that bump out of the set-reset latch.
XMbuf_pa clear_b outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2:1 ratio puts the threshold 0.13 V above the losing peak at ss_cold
XMbuf_na clear_b outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small load on outa
XMbuf_pb set_b outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XMbuf_pa
XMbuf_nb set_b outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches XMbuf_na

* hold decision
XMsr_pset dec set_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58 $ dec rises 50 ps after set_b into 8 fF at ss_cold
XMsr_pqb dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds dec only
XMsr_nqb dec dec_b sr_set vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked pull-down, dec falls 30 ps later than it rises
XMsr_nset sr_set set_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XMsr_nqb
XMsr_pclear dec_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58 $ mirror of XMsr_pset
XMsr_pq dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of XMsr_pqb
XMsr_nq dec_b dec sr_clear vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror of XMsr_nqb
XMsr_nclear sr_clear clear_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror of XMsr_nset

* add wire estimates
Cwire_xa xa vss 2f
Cwire_xb xb vss 2f
Cwire_outa outa vss 2f
Cwire_outb outb vss 2f
Cwire_strobe_b strobe_b vss 3f
Cwire_dec dec vss 3f

.ends
