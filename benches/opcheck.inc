* compare the operating point with the end of the transient
* Call with the transient plot current; leaves opcheck_fail set to 1 on a mismatch.
let last = length(time) - 1
let tran_holdp = v(xdut.holdp)[last]
let tran_holdn = v(xdut.holdn)[last]
let tran_gatep = v(xdut.xcore.xsamplerp_gate)[last]
let tran_gaten = v(xdut.xcore.xsamplern_gate)[last]
let tran_wellp = v(xdut.wellp)[last]
let tran_welln = v(xdut.welln)[last]
let tran_nbias = v(xdut.xoutput.nbias)[last]
set tran_holdp = $&tran_holdp
set tran_holdn = $&tran_holdn
set tran_gatep = $&tran_gatep
set tran_gaten = $&tran_gaten
set tran_wellp = $&tran_wellp
set tran_welln = $&tran_welln
set tran_nbias = $&tran_nbias
