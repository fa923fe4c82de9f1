* nephold clock phases
.subckt nephold_clocks clk cmp_en phi_t phi_tb phi_b strobe vdd vss

* drive track phase
XMt_pre_p t_pre clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ sized so that the two-stage phi_t path matches the three-stage phi_tb path, skew 7 ps at tt
XMt_pre_n t_pre clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half the PMOS
XMt_drv_p phi_t t_pre vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=12 as=6.09 ad=5.22 ps=46.06 pd=39.48 $ phi_t rises in 67 ps (10 to 90 %) into 160 fF at tt
XMt_drv_n phi_t t_pre vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 as=3.48 ad=2.61 ps=26.32 pd=19.74 $ phi_t falls in 54 ps into 160 fF at tt

* drive complement phase
XMtb_pre1_p tb_pre1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ same clk load as XMt_pre_p
XMtb_pre1_n tb_pre1 clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half the PMOS
XMtb_pre2_p tb_pre2 tb_pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ taper of 2.5 into the driver
XMtb_pre2_n tb_pre2 tb_pre1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ half the PMOS
XMtb_drv_p phi_tb tb_pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=12 as=6.09 ad=5.22 ps=46.06 pd=39.48 $ phi_tb rises in 61 ps into 160 fF at tt
XMtb_drv_n phi_tb tb_pre2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 as=3.48 ad=2.61 ps=26.32 pd=19.74 $ phi_tb falls in 43 ps into 160 fF at tt

* delay phi_t
XMdly1_p dly1 phi_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter, sets the phi_b delay with the NOR
XMdly1_n dly1 phi_t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum width
XMdly2_p late dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the first stage, its gate load cuts the kick from phi_t on dly1 from 0.16 to 0.12 V at tt
XMdly2_n late dly1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the PMOS

* form body phase
* phi_b is gated by a delayed copy of phi_t, not of clk, so it cannot rise before the
* track phase has fallen at any corner. clk drives the NOR directly so that phi_b falls
* before phi_t rises.
* The late device sits at the supply end of the PMOS stack. With its drain on phi_b, the fall
* of phi_b kicked the weak late node 0.24 V below ground and put 2.13 V across the delay
* inverter at ff_cold.
XMb_p_late b_mid late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ series pair, phi_b rises 150 to 215 ps after phi_t over the corners
XMb_p_clk phi_b clk b_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ same as XMb_p_late
XMb_n_clk phi_b clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ phi_b falls 26 to 37 ps after clk rises, ahead of phi_t (77 ps at ff_cold)
XMb_n_late phi_b late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ only holds phi_b low in track

* tie the PMOS stack node low in track
* Left floating, b_mid took the channel charge of XMb_p_late when late rose and sat
* 0.23 V above vdd at ff_cold. It also shared that charge onto phi_b at the clock's
* falling edge, before late had fallen.
XMb_tie b_mid late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um holds b_mid within 0.12 V of vdd as late rises at tt, 0.14 V at minimum width

* gate comparator strobe
XMs_nand_pb s_nand phi_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ strobe follows phi_b by 75 to 115 ps over the corners
XMs_nand_pe s_nand cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMs_nand_pb
XMs_nand_nb s_nand phi_b s_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked, same as the PMOS
XMs_nand_ne s_mid cmp_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked, same as the PMOS

* tie the NMOS stack node high while the strobe is disabled
* cmp_en falls just after phi_b at the end of calibration. Left floating, s_mid took
* the channel charge of XMs_nand_ne and sat 0.24 V below ground at ff_cold.
XMs_tie s_mid cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um holds s_mid within 0.11 V of vdd as cmp_en rises, 0.13 V at minimum width

* drive strobe
XMs_drv_p strobe s_nand vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ drives the comparator strobe input (6 um of gate) and wire
XMs_drv_n strobe s_nand vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the PMOS

* add wire estimates
Cwire_phi_t phi_t vss 10f
Cwire_phi_tb phi_tb vss 10f
Cwire_phi_b phi_b vss 5f
Cwire_strobe strobe vss 5f
Cwire_late late vss 1f

.ends
