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
* The decision is read on the next rising clock edge, more than 1 ns later, so the
* set-reset latch is kept slow. With fast edges on dec and dec_b, the rising output
* kicked the other one, still held only by its small PMOS, 0.3 V above vdd at tt.
XMsr_pset dec set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ dec rises 110 ps after set_b falls at ss_cold
XMsr_pqb dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds dec only, minimum overlap with dec_b
XMsr_nqb dec dec_b sr_set vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ stacked pull-down, dec falls 220 ps after clear_b at ss_cold
XMsr_nset sr_set set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches XMsr_nqb
XMsr_pclear dec_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of XMsr_pset
XMsr_pq dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ mirror of XMsr_pqb
XMsr_nq dec_b dec sr_clear vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of XMsr_nqb
XMsr_nclear sr_clear clear_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of XMsr_nset

* load the latch outputs
XMsr_load vss dec vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 8 fF of gate, holds the kick from dec_b to 0.1 V at tt
XMsr_load_b vss dec_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches XMsr_load

* tie the stack nodes high while set or clear is asserted
* Left floating, the middle of each pull-down took the channel charge of the lower
* device as it turned off and sat 0.23 V below ground at ff_cold.
XMsr_tie_set sr_set set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, only charges the stack node
XMsr_tie_clear sr_clear clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ mirror of XMsr_tie_set

* add wire estimates
Cwire_xa xa vss 2f
Cwire_xb xb vss 2f
Cwire_outa outa vss 2f
Cwire_outb outb vss 2f
Cwire_strobe_b strobe_b vss 3f
Cwire_dec dec vss 3f

.ends
