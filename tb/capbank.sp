Reeva capacitor array, transfer capacitances and the Cs/Cf ratio of each side

* FOUR COPIES OF THE ARRAY
* Each copy has one port driven with 1 V AC and the others on sources at 0 V, so the
* current into a held port gives its transfer capacitance to the driven one. Four
* copies in one analysis leave no result of an earlier run to be read by mistake.
* Copy a drives pix, b outn, c ref, d outp.
Xa pix_a ref_a inp_a inn_a outp_a outn_a 0 capbank
Vpix_a pix_a 0 DC 0 AC 1
Vref_a ref_a 0 0
Vinp_a inp_a 0 0
Vinn_a inn_a 0 0
Voutp_a outp_a 0 0
Voutn_a outn_a 0 0

Xb pix_b ref_b inp_b inn_b outp_b outn_b 0 capbank
Vpix_b pix_b 0 0
Vref_b ref_b 0 0
Vinp_b inp_b 0 0
Vinn_b inn_b 0 0
Voutp_b outp_b 0 0
Voutn_b outn_b 0 DC 0 AC 1

Xc pix_c ref_c inp_c inn_c outp_c outn_c 0 capbank
Vpix_c pix_c 0 0
Vref_c ref_c 0 DC 0 AC 1
Vinp_c inp_c 0 0
Vinn_c inn_c 0 0
Voutp_c outp_c 0 0
Voutn_c outn_c 0 0

Xd pix_d ref_d inp_d inn_d outp_d outn_d 0 capbank
Vpix_d pix_d 0 0
Vref_d ref_d 0 0
Vinp_d inp_d 0 0
Vinn_d inn_d 0 0
Voutp_d outp_d 0 DC 0 AC 1
Voutn_d outn_d 0 0

.control
set num_threads=1
ac lin 1 1e6 1e6

* FIGURES
* The sides' own terms in fF, the cross terms in aF.
let scale = 1e15/(2*pi*1e6)
let cs_p_ff = scale*mag(i(vinp_a))
let cf_p_ff = scale*mag(i(vinp_b))
let cs_n_ff = scale*mag(i(vinn_c))
let cf_n_ff = scale*mag(i(vinn_d))
let cross_inn_pix_af = 1000*scale*mag(i(vinn_a))
let cross_inn_outn_af = 1000*scale*mag(i(vinn_b))
let cross_inp_ref_af = 1000*scale*mag(i(vinp_c))
let cross_inp_outp_af = 1000*scale*mag(i(vinp_d))
print cs_p_ff cf_p_ff cs_n_ff cf_n_ff
print cross_inp_ref_af cross_inp_outp_af cross_inn_pix_af cross_inn_outn_af
let measured = cs_p_ff gt 100 and cf_p_ff gt 100 and cs_n_ff gt 100 and cf_n_ff gt 100
if measured
  let ratio_p = cs_p_ff/cf_p_ff
  let ratio_n = cs_n_ff/cf_n_ff
  let ratio_err_pct = 100*max(abs(ratio_p/4 - 1), abs(ratio_n/4 - 1))
  print ratio_p ratio_n ratio_err_pct
else
  echo "error: a transfer capacitance is under 100 fF, so no ratio is printed"
end
.endc

.end
