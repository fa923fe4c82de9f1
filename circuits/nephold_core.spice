* nephold core
.subckt nephold_core inp inn holdp holdn wellp welln phi_t phi_tb phi_b vdd vss

* sample both sides
Xsamplerp inp holdp wellp phi_t phi_tb phi_b vdd vss nephold_sampler
Xsamplern inn holdn welln phi_t phi_tb phi_b vdd vss nephold_sampler

* hold the samples
XCholdp holdp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1.02 pF, kT/C noise 64 uV rms per side
XCholdn holdn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1.02 pF, kT/C noise 64 uV rms per side
.ends nephold_core
