Reeva readout transfer: reference step to +1 V, then eight equal pixel steps to -1 V

.include ../spice/sc_stage.sp
.include pixel.sp

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u

* CONTROLS
* The stage's switches are driven at vdda levels, with no level shifter or logic in
* the way. Reset and sample until 0.45 us, then amplify at code 0. The operating
* point is the reset's steady state, so two clock cycles of CMFB refresh are
* enough. The clock stops at 0.4 us, before the switches open.
Vclk clk 0 PULSE(0 {vdd} 0 2n 2n 98n 200n 2)
Vs1 s1 0 PWL(0 {vdd} 0.45u {vdd} 0.452u 0)
Es1b s1b 0 vdda s1 1
Vs3 s3 0 PWL(0 {vdd} 0.45u {vdd} 0.452u 0)
Es3b s3b 0 vdda s3 1
Vhi hi 0 {vdd}

* PIXEL AND REFERENCE LINES
* The reference line falls about 0.26 V at 0.6 us, which sets the dark level near
* +1 V. The pixel line then falls about 0.52 V in eight equal steps of 75.7 mV at
* the floating diffusion, 0.75 us apart from 1.6 us, so the output walks down to
* about -1 V. The steps are 3 % larger than the settle bench's, so that the output
* reaches +1 V and -1 V at ss_hot too, where the follower's gain is lowest (0.83).
* Each edge takes 10 ns at the floating diffusion. meas/transfer.py reads each level
* in the 0.1 us before the next step and holds the same step times.
Vfd fd 0 PWL(0 2.6
+ 1.6u 2.6 1.61u 2.5243
+ 2.35u 2.5243 2.36u 2.4486
+ 3.1u 2.4486 3.11u 2.3729
+ 3.85u 2.3729 3.86u 2.2972
+ 4.6u 2.2972 4.61u 2.2215
+ 5.35u 2.2215 5.36u 2.1458
+ 6.1u 2.1458 6.11u 2.0701
+ 6.85u 2.0701 6.86u 1.9944)
Vfdr fdr 0 PWL(0 2.6 0.6u 2.6 0.61u 2.2972)
Vpix vpix 0 {vdd}
Xpix fd vpix pix vpix 0 pixel
Xref fdr vpix ref vpix 0 pixel

* STAGE
Xbias iref vbtail vbbn vbbp vbdac vbcm vcm_in vrefn vrefp vocm vdda 0 bias
Xota inp inn outp outn xl xr cmfb vbtail vbbn vbbp vrefn vrefp vdda 0 ota
Xtrim xl xr hi 0 0 0 0 0 0 hi hi hi hi hi 0 hi vbdac vdda 0 trim_dac
Xstage pix ref inp inn outp outn cmfb s1 s1b 0 hi s3 s3b 0 hi clk vbcm vocm vcm_in
+ vdda 0 sc_stage

* LOAD
* The latch's inputs and 2 pF per side, as on the chip. The latch stays idle.
Xlatch outp outn 0 dec vdda vddd 0 latch
Cloadp outp 0 2p
Cloadn outn 0 2p

* BLEED PATHS
* 1 GOhm in series with the voltage that the CMFB leaves on each Cc, so that the
* operating point is defined, as in the settle bench.
Ebp bp cmfb vocm vbcm 1
Rbp outp bp 1e9 noisy=0
Ebn bn cmfb vocm vbcm 1
Rbn outn bn 1e9 noisy=0

* STARTING GUESS
.nodeset v(outp)={4*vdd/7} v(outn)={4*vdd/7} v(inp)={4*vdd/7-0.44} v(inn)={4*vdd/7-0.44}
+ v(cmfb)={vdd-0.8} v(xl)=0.87 v(xr)=0.87 v(xota.yl)={vdd-0.35} v(xota.yr)={vdd-0.35}
+ v(xota.gnl)=1.76 v(xota.gnr)=1.76 v(xota.gpl)={vdd-1.05} v(xota.gpr)={vdd-1.05}
+ v(xota.tail)={4*vdd/7-1.29}

.control
set num_threads=1
save outp outn pix ref
tran 5n 7.62u 0 5n
* the levels and the INL are read by meas/transfer.py
let vod = v(outp) - v(outn)
let vid = v(pix) - v(ref)
set wr_singlescale
set wr_vecnames
wrdata transfer.dat vod vid
rusage tranpoints
.endc
.end
