* nephold clock phases
.subckt nephold_clocks clk cmp_en phi_t phi_tb phi_b strobe vdd vss

* drive track phase
* Each edge that a stage passes on is kept slow enough for the next stage to follow it,
* because a fast input edge kicks a lightly held output through Cgd up to 0.13 V past the
* rail at ff_cold. The skews are set by unequal pull-up and pull-down strengths in the first
* two stages.
XMt_pre_p t_pre clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ slow rise of t_pre, so that phi_t falls without a kick above vdd
XMt_pre_n t_pre clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ weak, so that phi_t rises after phi_tb has fallen, 199 ps after clk at tt
XMt_drv_p phi_t t_pre vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 as=3.48 ad=2.61 ps=26.32 pd=19.74 $ phi_t rises in 65 ps (10 to 90 %) at tt; wider kicked dly1 and the pass gates above vdd
XMt_drv_n phi_t t_pre vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 as=3.48 ad=2.61 ps=26.32 pd=19.74 $ phi_t falls in 48 ps at tt, 20 ps ahead of phi_tb

* drive complement phase
* At the sampling edge phi_t falls before phi_tb rises, so that the pass gate is released
* before the switch gate is pulled down. At the start of track phi_tb falls before phi_t
* rises, so that the 2 um start device cannot open the pass device while the gate pull-down
* is still on. With phi_tb 80 ps late the top plate drained through the pull-down and the
* bottom plate fell to -0.23 V at ff_cold.
XMtb_pre1_p tb_pre1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ weak, holds phi_tb back at the sampling edge
XMtb_pre1_n tb_pre1 clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ strong, phi_tb falls 14 ps ahead of phi_t at tt
XMtb_pre2_p tb_pre2 tb_pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ slow rise, the driver's 54 um of Cgd kicked phi_tb 0.12 V above vdd at ff_cold behind a 20 um device
XMtb_pre2_n tb_pre2 tb_pre1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ sets the sampling edge, phi_tb rises 167 ps after clk at tt
XMtb_drv_p phi_tb tb_pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=12 as=6.09 ad=5.22 ps=46.06 pd=39.48 $ phi_tb rises in 61 ps into 160 fF at tt
XMtb_drv_n phi_tb tb_pre2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 as=3.48 ad=2.61 ps=26.32 pd=19.74 $ phi_tb falls in 43 ps into 160 fF at tt

* delay phi_t
XMdly1_p dly1 phi_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter, sets the phi_b delay with the NOR
XMdly1_n dly1 phi_t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum width
XMdly2_p late dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ slow rise of late, which kicked b_mid 0.11 V above vdd at ff_cold at 2 um
XMdly2_n late dly1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the PMOS

* form body phase
* phi_b is gated by a delayed copy of phi_t, not of clk, so it cannot rise before the
* track phase has fallen at any corner. clk drives the NOR directly so that phi_b falls
* before phi_t rises.
* The late device sits at the supply end of the PMOS stack. With its drain on phi_b, the fall
* of phi_b kicked the weak late node 0.24 V below ground and put 2.13 V across the delay
* inverter at ff_cold.
XMb_p_late b_mid late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ series pair, phi_b rises 330 to 510 ps after the switch turns off over the corners on the drawn block
XMb_p_clk phi_b clk b_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ same as XMb_p_late
XMb_n_clk phi_b clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ phi_b falls 59 to 76 ps after clk starts to rise, at least 90 ps ahead of phi_t
XMb_n_late phi_b late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ only holds phi_b low in track

* tie the PMOS stack node low in track
* Left floating, b_mid took the channel charge of XMb_p_late when late rose and sat
* 0.23 V above vdd at ff_cold. It also shared that charge onto phi_b at the clock's
* falling edge, before late had fallen.
XMb_tie b_mid late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um holds b_mid within 0.12 V of vdd as late rises at tt, 0.14 V at minimum width

* gate comparator strobe
XMs_nand_pb s_nand phi_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, so that strobe falls slowly enough not to kick itself past vdd
XMs_nand_pe s_nand cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as XMs_nand_pb
XMs_nand_nb s_nand phi_b s_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked, same as the PMOS
XMs_nand_ne s_mid cmp_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked, same as the PMOS

* tie the NMOS stack node high while the strobe is disabled
* cmp_en falls just after phi_b at the end of calibration. Left floating, s_mid took
* the channel charge of XMs_nand_ne and sat 0.24 V below ground at ff_cold.
XMs_tie s_mid cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um holds s_mid within 0.11 V of vdd as cmp_en rises, 0.13 V at minimum width

* drive strobe
XMs_drv_p strobe s_nand vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ drives the comparator strobe input (6 um of gate) and wire
XMs_drv_n strobe s_nand vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the PMOS

* hold the weak nodes with gate capacitance
* Each of these nodes is held by one small device when the edge of a gate that overlaps it
* arrives. About 10 to 25 fF keeps each kick within 60 mV of the rail at ff_cold.
XMtb_pre1_load vss tb_pre1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ kick from clk, 0.10 V with half of it
XMdly1_load vss dly1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ kick from the rise of phi_t, 0.10 V without it
XMlate_load vss late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ kick from the stack node, 0.06 V without it
XMb_mid_load vss b_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ kick from clk through XMb_p_clk, 0.11 V without it
XMb_load vss phi_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ kick from clk through the NOR, 0.10 V without it; phi_b still rises at least 330 ps after the switch turns off
XMs_mid_load vss s_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ kick from the rise of cmp_en, 0.11 V without it

.ends
