Reeva full-scale settling: reference step to +1 V, then pixel step to -1 V

.include ../spice/column.sp
.include pixel.sp

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u

* CLOCK AND CONTROLS
* Logic levels reach the column through 2 kOhm, as from the calibration logic.
* Reset until 1.05 us, then amplify at code 0.
* The clock stops after seven cycles, at 1.3 us. In amplify every switch is open
* and the CMFB phases are held, so the edges moved the output at 8.2 us by only
* 2.2 uV (tt, schematic), while they took three quarters of the record's time points.
Vclk clk_src 0 PULSE(0 {vddd} 0 1n 1n 99n 200n 7)
Rclk clk_src clk 50
Vs1 s1_o 0 PWL(0 {vddd} 1.05u {vddd} 1.051u 0)
Vs3 s3_o 0 PWL(0 {vddd} 1.05u {vddd} 1.051u 0)
Rs1 s1_o s1 2k
Rs3 s3_o s3 2k
Rs2 0 s2 2k
Rlclk 0 lclk 2k
Rcmsel 0 cmsel 2k
Vu5 u5_o 0 {vddd}
Ru5 u5_o u5 2k
Ru4 0 u4 2k
Ru3 0 u3 2k
Ru2 0 u2 2k
Ru1 0 u1 2k
Ru0 0 u0 2k
Rhalf 0 half 2k

* PIXEL AND REFERENCE LINES
* The reference line falls 0.25 V at 1.2 us, the pixel line 0.5 V at 3.2 us, through
* the follower's gain of about 0.85, with 10 ns edges at the floating diffusions.
Vfd fd 0 PWL(0 2.6 3.2u 2.6 3.21u 2.012)
Vfdr fdr 0 PWL(0 2.6 1.2u 2.6 1.21u 2.306)
Vpix vpix 0 {vdd}
Xpix fd vpix pix vpix 0 pixel
Xref fdr vpix ref vpix 0 pixel

* COLUMN AND LOAD
Xcol pix ref outp outn iref dec clk s1 s2 s3 lclk cmsel u5 u4 u3 u2 u1 u0 half
+ vdda vddd 0 column
Cloadp outp 0 2p
Cloadn outn 0 2p

* BLEED PATHS
* 1 GOhm in series with the voltage that the switches leave on each CMFB Cc, so the
* operating point is defined. They carry no current there. 1 GOhm outweighs the kit's
* junction leakage at cmfb (about 15 fA, 15 uV), which 1 POhm did not.
Ebp bp xcol.cmfb xcol.vocm xcol.vbcm 1
Rbp outp bp 1e9 noisy=0
Ebn bn xcol.cmfb xcol.vocm xcol.vbcm 1
Rbn outn bn 1e9 noisy=0

* STARTING GUESS
* Newton from zero finds no operating point through the common-mode loop that the
* bleed paths close; a guess on the outputs and cmfb is enough.
.nodeset v(outp)={4*vdd/7} v(outn)={4*vdd/7} v(xcol.cmfb)={vdd-0.8}

.control
set num_threads=1

* TOLERANCES
* reltol at 5e-4. The 5 ns step limit stays, because at 10 ns the settling time moved
* by 4 ns (design notes, "Tolerances after the clock-path fix").
option reltol=5e-4
save outp outn
* The record runs 25 us past the pixel step, so that the final value lies far
* outside the tail window of 1 to 5 us.
tran 5n 28.3u 0 5n
* settling is read by meas/settle.py
let vod = v(outp) - v(outn)
meas tran out_plus find vod at=3.19u
print out_plus
set wr_singlescale
set wr_vecnames
wrdata settle.dat vod
.endc
.end
