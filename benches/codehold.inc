* hold the code and done at their transient levels
foreach node trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 done_b
  let level = v(xdut.$node)[last]
  alter vtie$node dc = $&level
  alter rtie$node = 1
end
let tran_outp = v(outp)[last]
let tran_outn = v(outn)[last]
set tran_outp = $&tran_outp
set tran_outn = $&tran_outn
