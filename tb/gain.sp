Reeva OTA gain in the amplify configuration

.include ../spice/column.sp
.include pixel.sp

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u

* CONTROLS
* Amplify mode at code 0: every switch of the stage open, the CMFB phases held.
Vclk clk_src 0 0
Rclk clk_src clk 50
Rs1 0 s1 2k
Rs2 0 s2 2k
Rs3 0 s3 2k
Rlclk 0 lclk 2k
Rcmsel 0 cmsel 2k
Rhalf 0 half 2k
Vu5 u5_o 0 {vddd}
Ru5 u5_o u5 2k
Ru4 0 u4 2k
Ru3 0 u3 2k
Ru2 0 u2 2k
Ru1 0 u1 2k
Ru0 0 u0 2k

* PIXEL AND REFERENCE LINES
Vpix vpix 0 {vdd}
Vfd fd 0 DC 2.6 AC 0.5
Vfdr fdr 0 DC 2.6 AC -0.5
Xpix fd vpix pix vpix 0 pixel
Xref fdr vpix ref vpix 0 pixel

* COLUMN AND LOAD
Xcol pix ref outp outn iref dec clk s1 s2 s3 lclk cmsel u5 u4 u3 u2 u1 u0 half
+ vdda vddd 0 column
Cloadp outp 0 2p
Cloadn outn 0 2p

* BLEED PATHS
* 1 GOhm in series with the voltage that the switches leave on each capacitor at the
* end of reset: vocm - vbcm on each CMFB Cc and vocm - vcm_in on each Cf. They carry
* no current at the operating point. The kit's junction leakage at inp, inn and cmfb is
* about 15 fA: 1 GOhm holds those nodes within 15 uV, where 1 POhm left them volts off
* and no operating point was found. The paths are noiseless, and open above their
* poles (640 Hz with Cf, 1.6 kHz with Cc), so closed-loop figures are read at 100 kHz.
Ebp bp xcol.cmfb xcol.vocm xcol.vbcm 1
Rbp outp bp 1e9 noisy=0
Ebn bn xcol.cmfb xcol.vocm xcol.vbcm 1
Rbn outn bn 1e9 noisy=0
* dcm lowers the input common mode by as much, and swing moves outp up and outn
* down by as much, for the runs below.
.param dcm = 0 swing = 0
Efp fp fq xcol.vocm xcol.vcm_in 1
Vfq fq xcol.inp {dcm - swing}
Rfp outn fp 1e9 noisy=0
Efn fn fr xcol.vocm xcol.vcm_in 1
Vfr fr xcol.inn {dcm + swing}
Rfn outp fn 1e9 noisy=0

* STARTING GUESS
.include opguess.sp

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
