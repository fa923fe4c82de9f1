Nephold hold feedthrough
.include $ROOT/benches/harness.inc
.include $ROOT/benches/keepers.inc
.include $ROOT/benches/codeties.inc

* quiet inputs with a differential AC term
vsourcep sourcep 0 dc {vcm} ac 0.5
vsourcen sourcen 0 dc {vcm} ac 0.5 180

* reset throughout, so the code stays at 32 in the transient
vreset rst_n 0 0
vholdcmp hold_cmp 0 0

* opens the body switches when its resistance is lowered
rtie xdut.phi_b tie 1e12
vtie tie 0 0

.control
set num_threads=1

* short transient into the hold phase of clock 4
save all
tran 10p 19.5n 0 10p
.include $ROOT/benches/opcheck.inc
.include $ROOT/benches/codehold.inc
alter vkeepholdp dc = $tran_holdp
alter vkeepholdn dc = $tran_holdn

* operating point, with one correction of the keepers for junction leakage
op
let keep_holdp = 2*$tran_holdp - v(xdut.holdp)
let keep_holdn = 2*$tran_holdn - v(xdut.holdn)
set keep_holdp = $&keep_holdp
set keep_holdn = $&keep_holdn
alter vkeepholdp dc = $keep_holdp
alter vkeepholdn dc = $keep_holdn
op

* operating point against the transient
let error_hold = max(abs(v(xdut.holdp) - $tran_holdp), abs(v(xdut.holdn) - $tran_holdn))
let error_nbias_mv = abs(v(xdut.xoutput.nbias) - $tran_nbias)*1e3
echo "op_nbias_error_mv = $&error_nbias_mv"
let error_hold_mv = error_hold*1e3
echo "op_hold_error_mv = $&error_hold_mv"
let error_well = max(abs(v(xdut.wellp) - $tran_wellp), abs(v(xdut.welln) - $tran_welln))
let error_well_mv = error_well*1e3
echo "op_well_error_mv = $&error_well_mv"
if error_hold > 5e-3
  echo "Error: hold nodes in the operating point differ from the transient"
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

* body switch working
ac lin 1 122e6 122e6
let gain = db(mag(v(outp) - v(outn)))
echo "feedthrough_db = $&gain"

* body switch held open
alter rtie = 1
ac lin 1 122e6 122e6
let gain_open = db(mag(v(outp) - v(outn)))
echo "feedthrough_open_db = $&gain_open"
.endc
.end
