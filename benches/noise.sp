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
* The transient runs the clock as the other benches do and stops in the track phase of clock 4.
vclock clocksource 0 dc {vdd} pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclock clocksource clk 50

xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xdut vinp vinn outp outn clk ibias rst_n hold_cmp done code5 code4 code3 code2 code1 code0 vdd vss nephold_top
vreset rst_n 0 0
vholdcmp hold_cmp 0 0

.include $ROOT/benches/codeties.inc

.control
set num_threads=1

* short transient into the track phase of clock 4
save all
tran 10p 17.5n 0 10p
.include $ROOT/benches/opcheck.inc
alter vkeepgatep dc = $tran_gatep
alter vkeepgaten dc = $tran_gaten
alter vkeepholdp dc = $tran_holdp
alter vkeepholdn dc = $tran_holdn
let lift_wellp = $tran_wellp/150e3
let lift_welln = $tran_welln/150e3
set lift_wellp = $&lift_wellp
set lift_welln = $&lift_welln
alter ikeepwellp dc = $lift_wellp
alter ikeepwelln dc = $lift_welln

.include $ROOT/benches/codehold.inc

* operating point, with the keepers corrected for junction leakage
* The boosted gates leak through junctions that grow steeply with voltage at ff and 85 C,
* where one correction left the gates 36 mV off, so the correction is repeated.
set keep_gatep = $tran_gatep
set keep_gaten = $tran_gaten
op
repeat 4
  let lift_wellp = $lift_wellp*$tran_wellp/v(xdut.wellp)
  let lift_welln = $lift_welln*$tran_welln/v(xdut.welln)
  set lift_wellp = $&lift_wellp
  set lift_welln = $&lift_welln
  alter ikeepwellp dc = $lift_wellp
  alter ikeepwelln dc = $lift_welln
  let keep_gatep = $keep_gatep + $tran_gatep - v(xdut.xcore.xsamplerp_gate)
  let keep_gaten = $keep_gaten + $tran_gaten - v(xdut.xcore.xsamplern_gate)
  set keep_gatep = $&keep_gatep
  set keep_gaten = $&keep_gaten
  alter vkeepgatep dc = $keep_gatep
  alter vkeepgaten dc = $keep_gaten
  op
end

* operating point against the transient
let error_gate = max(abs(v(xdut.xcore.xsamplerp_gate) - $tran_gatep), abs(v(xdut.xcore.xsamplern_gate) - $tran_gaten))
let error_nbias_mv = abs(v(xdut.xoutput.nbias) - $tran_nbias)*1e3
echo "op_nbias_error_mv = $&error_nbias_mv"
let error_gate_mv = error_gate*1e3
echo "op_gate_error_mv = $&error_gate_mv"
let error_well = max(abs(v(xdut.wellp) - $tran_wellp), abs(v(xdut.welln) - $tran_welln))
let error_well_mv = error_well*1e3
echo "op_well_error_mv = $&error_well_mv"
if error_gate > 5e-3
  echo "Error: boosted gates in the operating point differ from the transient"
  quit 1
end
if error_well > 5e-3
  echo "Error: switch wells in the operating point differ from the transient"
  quit 1
end
* The sinks' gm over their current is 13 to 15 per volt at every corner (gm/ID tables),
* so a gate within 3 mV, with the drains held by the output check, keeps each sink's current
* within 5 %.
if error_nbias_mv > 3
  echo "Error: the sinks' gate in the operating point differs from the transient"
  quit 1
end
.include $ROOT/benches/outcheck.inc

* .noise estimate, differential output into the load
noise v(outp,outn) vsourcep dec 20 1k 100G
* the integrated noise is the current plot after the analysis
let total = onoise_total*1e6
echo "noise_uv = $&total"
.endc
.end
