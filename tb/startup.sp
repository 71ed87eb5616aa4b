Reeva start-up: 1 us supply ramp with reset held, no bleed paths

.include ../spice/column.sp
.include pixel.sp

* SUPPLIES AND REFERENCE
* Every supply and the 10 uA reference ramp together from zero.
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Iref vdda iref PWL(0 0 1u 10u)

* CLOCK AND CONTROLS
* Reset held (S1 and S3 closed) through the 2 kOhm of the logic outputs.
Vclk clk_src 0 PULSE(0 {vddd} 0 1n 1n 99n 200n)
Rclk clk_src clk 50
Rs1 vddd s1 2k
Rs3 vddd s3 2k
Rs2 0 s2 2k
Rlclk 0 lclk 2k
Rcmsel 0 cmsel 2k
Ru5 vddd u5 2k
Ru4 0 u4 2k
Ru3 0 u3 2k
Ru2 0 u2 2k
Ru1 0 u1 2k
Ru0 0 u0 2k
Rhalf 0 half 2k

* PIXEL AND REFERENCE LINES
Vpix vpix 0 PWL(0 0 1u {vdd})
Vfd fd 0 PWL(0 0 1u 2.6)
Xpix fd vpix pix vpix 0 pixel
Xref fd vpix ref vpix 0 pixel

* COLUMN AND LOAD
Xcol pix ref outp outn iref dec clk s1 s2 s3 lclk cmsel u5 u4 u3 u2 u1 u0 half
+ vdda vddd 0 column
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1

* TOLERANCES
* reltol at its default of 1e-3 with the 5 ns step limit, which every corner ran
* through. With a 25 ns limit the ss_cold ramp stopped with a time step too small
* (design notes, "Tolerances after the clock-path fix").
option reltol=1e-3
save outp outn xcol.cmfb xcol.vbtail xcol.vbbn xcol.vbbp xcol.vbdac xcol.vbcm xcol.vcm_in xcol.vrefn xcol.vrefp xcol.vocm xcol.xl xcol.xr xcol.xota.yl xcol.xota.yr xcol.xota.gnl xcol.xota.gnr xcol.xota.gpl xcol.xota.gpr
tran 5n 12u uic
let outcm = (v(outp) + v(outn))/2
let cmfb = v(xcol.cmfb)
let vbtail = v(xcol.vbtail)
let vbbn = v(xcol.vbbn)
let vbbp = v(xcol.vbbp)
let vbdac = v(xcol.vbdac)
let vbcm = v(xcol.vbcm)
let vcm_in = v(xcol.vcm_in)
let vrefn = v(xcol.vrefn)
let vrefp = v(xcol.vrefp)
let vocm = v(xcol.vocm)
let xleft = v(xcol.xl)
let xright = v(xcol.xr)
let yleft = v(xcol.xota.yl)
let yright = v(xcol.xota.yr)
let gnl = v(xcol.xota.gnl)
let gnr = v(xcol.xota.gnr)
let gpl = v(xcol.xota.gpl)
let gpr = v(xcol.xota.gpr)
meas tran cm_end_v avg outcm from=11.8u to=12u
print cm_end_v

* the start-up time is read by meas/startup.py; wrdata takes xl and yl for plot
* limits, so the cascode nodes are written under longer names
set wr_singlescale
set wr_vecnames
wrdata startup.dat outcm cmfb vbtail vbbn vbbp vbdac vbcm vcm_in vrefn vrefp vocm xleft xright yleft yright gnl gnr gpl gpr
.endc
.end
