Nephold output noise in track
.include $ROOT/benches/supply.inc
.include $ROOT/circuits/nephold_top.spice
.include $ROOT/benches/keepers.inc

* inputs through 50 ohm, quiet
vsourcep sourcep 0 dc {vcm} ac 1
vsourcen sourcen 0 dc {vcm}
rsourcep sourcep vinp 50
rsourcen sourcen vinn 50

* clock high at DC, so the operating point is in track
* The transient starts in track, charges the bootstraps in each hold and ends in track.
vclock clocksource 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rclock clocksource clk 50

xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xdut vinp vinn outp outn clk ibias rst_n hold_cmp done vdd vss nephold_top
vreset rst_n 0 0
vholdcmp hold_cmp 0 0

.control
set num_threads=1

* short transient into the track phase of clock 4
save v(xdut.holdp) v(xdut.holdn) v(xdut.xcore.xsamplerp.gate) v(xdut.xcore.xsamplern.gate)
+ @m.xdut.xfollowerp.xms.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfollowern.xms.msky130_fd_pr__nfet_01v8[id]
tran 10p 17.5n 0 10p
.include $ROOT/benches/opcheck.inc
alter vkeepgatep dc = $tran_gatep
alter vkeepgaten dc = $tran_gaten
alter vkeepholdp dc = $tran_holdp
alter vkeepholdn dc = $tran_holdn

* operating point against the transient
op
let error_gate = max(abs(v(xdut.xcore.xsamplerp.gate) - $tran_gatep), abs(v(xdut.xcore.xsamplern.gate) - $tran_gaten))
let error_sink = max(abs(@m.xdut.xfollowerp.xms.msky130_fd_pr__nfet_01v8[id]/$tran_sinkp - 1), abs(@m.xdut.xfollowern.xms.msky130_fd_pr__nfet_01v8[id]/$tran_sinkn - 1))
echo "op_gate_error_mv = $&error_gate"
if error_gate > 5e-3
  echo "Error: boosted gates in the operating point differ from the transient"
  quit 1
end
if error_sink > 0.05
  echo "Error: sink currents in the operating point differ from the transient"
  quit 1
end

* .noise estimate, differential output into the load
noise v(outp,outn) vsourcep dec 20 1k 100G
setplot noise2
let total = onoise_total*1e6
echo "noise_uv = $&total"
.endc
.end
