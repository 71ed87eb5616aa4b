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
* One swept source sets the word u = c + 32, and each bit is its binary digit, so a
* .dc sweep starts every code from the last one's solution. The half offsets keep
* floor() away from its edges.
Vword word 0 0
Bu5 u5_o 0 V = {vddd}*(floor((v(word) + 0.5)/32) - 2*floor((v(word) + 0.5)/64))
Bu4 u4_o 0 V = {vddd}*(floor((v(word) + 0.5)/16) - 2*floor((v(word) + 0.5)/32))
Bu3 u3_o 0 V = {vddd}*(floor((v(word) + 0.5)/8) - 2*floor((v(word) + 0.5)/16))
Bu2 u2_o 0 V = {vddd}*(floor((v(word) + 0.5)/4) - 2*floor((v(word) + 0.5)/8))
Bu1 u1_o 0 V = {vddd}*(floor((v(word) + 0.5)/2) - 2*floor((v(word) + 0.5)/4))
Bu0 u0_o 0 V = {vddd}*(floor(v(word) + 0.5) - 2*floor((v(word) + 0.5)/2))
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
dc Vword 0 63 1
let vod = v(outp) - v(outn)
let cm_error = (v(outp) + v(outn))/2 - v(xcol.vcm_in)

* common mode at the code where it lies farthest from vcm_in
let worst = 0
let index = 0
while index < 64
  if abs(cm_error[index]) > abs(cm_error[worst])
    let worst = index
  end
  let index = index + 1
end
let cm_v = (v(outp)[worst] + v(outn)[worst])/2
let vcm_in_v = v(xcol.vcm_in)[worst]
let cm_code = worst - 32
print cm_v vcm_in_v cm_code

* range and steps are read by meas/trim.py
let code = v(word) - 32
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim.dat vod
.endc
.end
