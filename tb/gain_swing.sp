Reeva OTA gain at the output swing ends in the amplify configuration

.include gain_setup.sp

.control
set num_threads=1
* The output swing ends at the balanced input common mode: outp at vocm + 0.5 V
* and outn at vocm - 0.5 V, then the reverse.
alterparam rcf = 1e6
alterparam lcf = 1e12
alterparam swing = 0.5
reset
op
let out_cm_swing_high_v = (v(outp) + v(outn))/2
let vocm_swing_high_v = v(xcol.vocm)
let outp_swing_high_v = v(outp)
let outp_target_high_v = v(xcol.vocm) + 0.5
print out_cm_swing_high_v vocm_swing_high_v outp_swing_high_v outp_target_high_v
ac lin 1 1 1
let a_ota = mag(v(outp,outn))/mag(v(xcol.inp,xcol.inn))
let a0_swing_high = a_ota
let a0_swing_high_db = 20*log10(a0_swing_high)
print a0_swing_high_db

alterparam swing = -0.5
reset
op
let out_cm_swing_low_v = (v(outp) + v(outn))/2
let vocm_swing_low_v = v(xcol.vocm)
let outp_swing_low_v = v(outp)
let outp_target_low_v = v(xcol.vocm) - 0.5
print out_cm_swing_low_v vocm_swing_low_v outp_swing_low_v outp_target_low_v
ac lin 1 1 1
let a_ota = mag(v(outp,outn))/mag(v(xcol.inp,xcol.inn))
let a0_swing_low = a_ota
let a0_swing_low_db = 20*log10(a0_swing_low)
print a0_swing_low_db
.endc
.end
