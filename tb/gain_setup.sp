* Amplify-mode column with bleed paths, shared by the gain and gain_swing benches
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
* down by as much.
* rcf and lcf set the Cf paths: the swing ends need 1 MOhm to find their operating
* point, behind 1 TH, which is a short at DC and 6 TOhm at 1 Hz, so that the .ac
* there still sees the outputs unloaded.
.param dcm = 0 swing = 0 rcf = 1e9 lcf = 1e-12
Efp fp fq xcol.vocm xcol.vcm_in 1
Vfq fq xcol.inp {dcm - swing}
Rfp outn fpl {rcf} noisy=0
Lfp fpl fp {lcf}
Efn fn fr xcol.vocm xcol.vcm_in 1
Vfr fr xcol.inn {dcm + swing}
Rfn outp fnl {rcf} noisy=0
Lfn fnl fn {lcf}

* STARTING GUESS
.include opguess.sp

