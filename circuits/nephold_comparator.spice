* nephold comparator
.subckt nephold_comparator inp inn strobe dec cmp_en short short_b
+ ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 ctrimb5 ctrimb4 ctrimb3 ctrimb2 ctrimb1 ctrimb0 pbias vdd vss

* select the inputs
* While short is high both gates take inp, so the comparator's own offset can be trimmed
* with the lane out of the loop. Every gate sees one closed and one open switch in either
* state, to keep the two sides' loads and kickback equal.
XMsel_pp gp vdd inp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ 62 ohm at tt, so that kickback through mismatched switches moves the threshold little
XMsel_pn gp vss inn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ never on, matches XMsel_np on gn
XMsel_nn gn short_b inn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ matches XMsel_pp
XMsel_np gn short inp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ matches XMsel_pp

* invert strobe
XMstrobe_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ slow rise of strobe_b, which kicked the latch outputs below ground at 3 um; reset is not critical
XMstrobe_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ pulls the tail and reset gates (about 60 fF) down 36 ps after strobe at ss_cold

* integrate input
XMtail tail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 as=5.22 ad=4.64 ps=41.22 pd=36.64 $ little droop under the pair current, 0.5 mV decides in 0.51 ns at ss_cold and cm 0.55 V
XMinp xa gp tail vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=64 as=9.57 ad=9.28 ps=85.14 pd=82.56 $ 9.6 um2 for 2.7 mV pair sigma, 1 um fingers for the lowest |Vt| (0.80 V at ss_cold, Vsg 0.9 V at cm 0.8 V)
XMinn xb gn tail vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=64 as=9.57 ad=9.28 ps=85.14 pd=82.56 $ matches XMinp

* regenerate
XMlatch_pa outa outb xa vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 as=2.03 ad=1.74 ps=18.06 pd=15.48 $ 0.29 of its Vt shift reaches the input, 1.8 mV sigma, 1 um fingers for |Vt|
XMlatch_pb outb outa xb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 as=2.03 ad=1.74 ps=18.06 pd=15.48 $ matches XMlatch_pa
XMlatch_na outa outb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16 $ lvt starts regeneration at a lower output level, 0.11 to the input, 0.8 mV sigma
XMlatch_nb outb outa vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16 $ matches XMlatch_na

* reset to ground
XMreset_xa xa strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ node below 10 mV 1.3 ns after strobe falls at ss_cold, small drain on the node
XMreset_xb xb strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matches XMreset_xa
XMreset_oa outa strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the losing output as the winner resets
XMreset_ob outb strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches XMreset_oa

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
XMsr_load vss dec vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 16 fF of gate, holds the kick from dec_b within 60 mV of vdd at ff_cold
XMsr_load_b vss dec_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XMsr_load

* tie the stack nodes high while set or clear is asserted
* Left floating, the middle of each pull-down took the channel charge of the lower
* device as it turned off and sat 0.23 V below ground at ff_cold.
XMsr_tie_set sr_set set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, only charges the stack node
XMsr_tie_clear sr_clear clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ mirror of XMsr_tie_set

* binary trim sources, 0.7 uA units from the DAC's reference
* The 1/2 units hang on the trim DAC's pbias, so they are settled whenever the comparator is
* enabled. A reference of the comparator's own, switched on with cmp_en, took over 100 ns to
* pull the unit gates down, longer than the comparator's search. Each bit repeats one unit
* device, because the kit's models bin and shift the threshold by total width, which left a
* 32-finger device 4 % short of 32 single fingers.
XMts5_0 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_1 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_2 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_3 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_4 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_5 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_6 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_7 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_8 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_9 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_10 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_11 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_12 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_13 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_14 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_15 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_16 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_17 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_18 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_19 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_20 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_21 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_22 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_23 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_24 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_25 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_26 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_27 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_28 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_29 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_30 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts5_31 ts5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_0 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_1 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_2 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_3 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_4 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_5 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_6 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_7 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_8 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_9 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_10 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_11 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_12 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_13 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_14 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts4_15 ts4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts3_0 ts3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts3_1 ts3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts3_2 ts3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts3_3 ts3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts3_4 ts3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts3_5 ts3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts3_6 ts3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts3_7 ts3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts2_0 ts2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts2_1 ts2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts2_2 ts2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts2_3 ts2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts1_0 ts1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts1_1 ts1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMts0_0 ts0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMtsh tsh pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half unit for centring

* steer the trim, a set bit sends its current toward xb
* Current into xb lowers the threshold, so a higher code makes a decision of 1 more likely,
* as a higher lane code does.
XMta5 ts5 ctrim5 ia vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 22 uA, keeps the unit sources in saturation
XMtb5 ts5 ctrimb5 ib vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XMta5
XMta4 ts4 ctrim4 ia vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 11 uA
XMtb4 ts4 ctrimb4 ib vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMta3 ts3 ctrim3 ia vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMtb3 ts3 ctrimb3 ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMta2 ts2 ctrim2 ia vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMtb2 ts2 ctrimb2 ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMta1 ts1 ctrim1 ia vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMtb1 ts1 ctrimb1 ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMta0 ts0 ctrim0 ia vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMtb0 ts0 ctrimb0 ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* centring cell, toward xa during the comparator's own search and toward xb after it
XMtah tsh short_b ia vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMtbh tsh short ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* pass the trim only while strobed
* Between strobes the trim current is sunk to ground, so xa and xb reset to ground
* whatever the code, and ia and ib start each strobe from ground with them. While the
* comparator is disabled the sink is open as well, so the sources carry no current.
XMpass_a ia strobe xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small drain on xa
XMpass_b ib strobe xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XMpass_a
XMsink_a ia strobe_b sink_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked, 45 uA at about 0.1 V
XMsink_b ib strobe_b sink_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XMsink_a
XMsinken_a sink_a cmp_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMsink_a
XMsinken_b sink_b cmp_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XMsinken_a

* hold the weak nodes with gate capacitance
* Each of these nodes is kicked past a rail by the edge of a gate that overlaps it while one
* small device holds it, up to 0.1 V at ff_cold without the load.
XMouta_load vss outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ dip of the losing latch output as the winner resets
XMoutb_load vss outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches XMouta_load
XMsr_set_load vss sr_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ kick from set_b on the stack node
XMsr_clear_load vss sr_clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches XMsr_set_load

.ends
