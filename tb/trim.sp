Reeva trim DAC: read-mode offset at every code

.include ../spice/column.sp
.include pixel.sp

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u

* CONTROLS
* Read mode (S2 closed, cmref on vcm_in) with the code word on u5 to u0.
Vclk clk_src 0 0
Rclk clk_src clk 50
Vs2 s2_o 0 {vddd}
Rs2 s2_o s2 2k
Vcmsel cmsel_o 0 {vddd}
Rcmsel cmsel_o cmsel 2k
Rs1 0 s1 2k
Rs3 0 s3 2k
Rlclk 0 lclk 2k
Rhalf 0 half 2k

* CODE WORD
* The word u = c + 32 counts up from code -32, one code a slot, each bit a pulse
* train with 2 ns edges. A .dc sweep of the word fell back to gmin stepping at every
* code that flipped a bit, 2.6 s a code. Read at the end of its slot, every code
* agreed with that sweep within 0.04 uV at tt.
.param slot = 200n
.csparam slot = {slot}
Vu5 u5_o 0 PULSE(0 {vddd} {32*slot} 2n 2n {32*slot-2n} {64*slot})
Vu4 u4_o 0 PULSE(0 {vddd} {16*slot} 2n 2n {16*slot-2n} {32*slot})
Vu3 u3_o 0 PULSE(0 {vddd} {8*slot} 2n 2n {8*slot-2n} {16*slot})
Vu2 u2_o 0 PULSE(0 {vddd} {4*slot} 2n 2n {4*slot-2n} {8*slot})
Vu1 u1_o 0 PULSE(0 {vddd} {2*slot} 2n 2n {2*slot-2n} {4*slot})
Vu0 u0_o 0 PULSE(0 {vddd} {slot} 2n 2n {slot-2n} {2*slot})
Ru5 u5_o u5 2k
Ru4 u4_o u4 2k
Ru3 u3_o u3 2k
Ru2 u2_o u2 2k
Ru1 u1_o u1 2k
Ru0 u0_o u0 2k

* PIXEL AND REFERENCE LINES
Vpix vpix 0 {vdd}
Vfd fd 0 2.6
Xpix fd vpix pix vpix 0 pixel
Xref fd vpix ref vpix 0 pixel

* COLUMN AND LOAD
Xcol pix ref outp outn iref dec clk s1 s2 s3 lclk cmsel u5 u4 u3 u2 u1 u0 half
+ vdda vddd 0 column
Cloadp outp 0 2p
Cloadn outn 0 2p

* BLEED PATHS
* Read mode leaves vcm_in - vbcm on each CMFB Cc.
Ebp bp xcol.cmfb xcol.vcm_in xcol.vbcm 1
Rbp outp bp 1e9 noisy=0
Ebn bn xcol.cmfb xcol.vcm_in xcol.vbcm 1
Rbn outn bn 1e9 noisy=0

* STARTING GUESS
* Newton from zero finds no operating point through the common-mode loop that the
* bleed paths close; a guess on the outputs (near vcm_in in read mode) and cmfb is
* enough.
.nodeset v(outp)={4*vdd/7-0.44} v(outn)={4*vdd/7-0.44} v(xcol.cmfb)={vdd-0.8}

.control
set num_threads=1

* TOLERANCES
* reltol at its default of 1e-3, with the 10 ns step limit kept. A 25 ns limit stopped
* the ss_hot run with a time step too small at a code edge (design notes, "Tolerances
* after the clock-path fix").
option reltol=1e-3
save outp outn xcol.vcm_in
let stop = 64*slot
tran 1n $&stop 0 10n
let slot_ns = 1e9*slot
let cm = (v(outp) + v(outn))/2
meas tran cm_high_v max cm
meas tran cm_low_v min cm
meas tran vcm_in_v avg v(xcol.vcm_in)
print slot_ns cm_high_v cm_low_v vcm_in_v

* codes are read at the ends of their slots by meas/trim.py
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata trim.dat vod
.endc
.end
