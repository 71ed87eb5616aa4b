Reeva OTA gain in the amplify configuration

.include gain_setup.sp

.control
set num_threads=1
op
let out_cm_v = (v(outp) + v(outn))/2
let out_diff_mv = 1000*(v(outp) - v(outn))
let vocm_v = v(xcol.vocm)
let in_cm_v = (v(xcol.inp) + v(xcol.inn))/2
let xl_v = v(xcol.xl)
let vrefn_v = v(xcol.vrefn)
print out_cm_v out_diff_mv vocm_v in_cm_v xl_v vrefn_v
set in_cm_balanced = "$&in_cm_v"
ac dec 10 1 1g
let a_ota = mag(v(outp,outn))/mag(v(xcol.inp,xcol.inn))
meas ac a0 find a_ota at=1
let v_out = mag(v(outp) - v(outn))
let v_in = mag(v(pix) - v(ref))
meas ac stage_gain find v_out at=100k
meas ac stage_in find v_in at=100k
let a0_db = 20*log10(a0)
let closed_gain = stage_gain/stage_in
print a0_db closed_gain

* The bottom of the input window: a full-scale readout lowers the input common mode
* by the lines' common-mode fall, 0.375 V, times Cs/(Cs + Cf + Cin), about 0.26 V.
alterparam dcm = 0.26
reset
op
let out_cm_low_v = (v(outp) + v(outn))/2
let vocm_low_v = v(xcol.vocm)
let in_cm_low_v = (v(xcol.inp) + v(xcol.inn))/2
let in_cm_low_target_v = $in_cm_balanced - 0.26
let tail_low_v = v(xcol.xota.tail)
print out_cm_low_v vocm_low_v in_cm_low_v in_cm_low_target_v tail_low_v
ac lin 1 1 1
let a_ota = mag(v(outp,outn))/mag(v(xcol.inp,xcol.inn))
let a0_low = a_ota
let a0_low_db = 20*log10(a0_low)
print a0_low_db
.endc
.end
