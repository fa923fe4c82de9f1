* compare the outputs with the end of the transient
let error_out_mv = max(abs(v(outp) - $tran_outp), abs(v(outn) - $tran_outn))*1e3
echo "op_output_error_mv = $&error_out_mv"
if error_out_mv > 5
  echo "Error: outputs in the operating point differ from the transient"
  quit 1
end
