Reeva model bench: one amplify phase of the stage, the readout's line steps and a common-mode step

* model/bench.py fills in the corner's header and cells.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/sc_stage.sp
.include @ROOT@/tb/pixel.sp

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u

* CONTROLS
* The stage's switches are driven at vdda levels, with no level shifter in the way.
* Reset and sample until 0.45 us, then amplify at code 0. The operating point is
* already the reset's steady state, so two clock cycles of CMFB refresh do; the
* clock stops at 0.4 us, before the switches open.
Vclk clk 0 PULSE(0 {vdd} 0 2n 2n 98n 200n 2)
Vs1 s1 0 PWL(0 {vdd} 0.45u {vdd} 0.452u 0)
Es1b s1b 0 vdda s1 1
Vs3 s3 0 PWL(0 {vdd} 0.45u {vdd} 0.452u 0)
Es3b s3b 0 vdda s3 1
Vhi hi 0 {vdd}

* PIXEL AND REFERENCE LINES
* Through the follower's gain of about 0.85, as in the settle bench: the reference
* line falls 0.25 V at 0.6 us and the pixel line 0.5 V at 2.7 us. At 4.8 us both
* return to the reset level, which is the readout's full-scale step reversed, and
* at 6.9 us both fall 0.25 V together.
Vfd fd 0 PWL(0 2.6 2.7u 2.6 2.71u 2.012 4.8u 2.012 4.81u 2.6 6.9u 2.6 6.91u 2.306)
Vfdr fdr 0 PWL(0 2.6 0.6u 2.6 0.61u 2.306 4.8u 2.306 4.81u 2.6 6.9u 2.6 6.91u 2.306)
Vpix vpix 0 {vdd}
Xpix fd vpix pix vpix 0 pixel
Xref fdr vpix ref vpix 0 pixel

* COLUMN CORE
Xbias iref vbtail vbbn vbbp vbdac vbcm vcm_in vrefn vrefp vocm vdda 0 bias
Xota inp inn outp outn xl xr cmfb vbtail vbbn vbbp vrefn vrefp vdda 0 ota
Xtrim xl xr hi 0 0 0 0 0 0 hi hi hi hi hi 0 hi vbdac vdda 0 trim_dac
Xstage pix ref inp inn outp outn cmfb s1 s1b 0 hi s3 s3b 0 hi clk vbcm vocm vcm_in
+ vdda 0 sc_stage
Xlatch outp outn 0 dec vdda vddd 0 latch
Cloadp outp 0 2p
Cloadn outn 0 2p

* BLEED PATHS
* As in the settle bench: 1 GOhm in series with the voltage that the CMFB leaves
* on each Cc, so that the operating point is defined.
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
save outp outn inp inn pix ref vcm_in vocm
tran 5n 9u 0 20n

* LEVELS
* Each is read 2.05 us after its step, and once more 0.1 us earlier as a check that
* it has settled: after the reference step (outputs apart by about +1 V), after the
* pixel step (about -1 V, the readout's full-scale level), back at the reset level
* (the dark level) and after the common-mode step.
let vod = v(outp) - v(outn)
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(inp) + v(inn))/2
meas tran vod_1 find vod at=2.65u
meas tran vod_2 find vod at=4.75u
meas tran vod_3 find vod at=6.85u
meas tran vod_4 find vod at=8.95u
meas tran pix_1 find v(pix) at=2.65u
meas tran pix_2 find v(pix) at=4.75u
meas tran pix_3 find v(pix) at=6.85u
meas tran pix_4 find v(pix) at=8.95u
meas tran ref_1 find v(ref) at=2.65u
meas tran ref_2 find v(ref) at=4.75u
meas tran ref_3 find v(ref) at=6.85u
meas tran ref_4 find v(ref) at=8.95u
meas tran in_cm_1 find in_cm at=2.65u
meas tran in_cm_2 find in_cm at=4.75u
meas tran in_cm_3 find in_cm at=6.85u
meas tran out_cm_1 find out_cm at=2.65u
meas tran out_cm_2 find out_cm at=4.75u
meas tran vcm_in_1 find v(vcm_in) at=2.65u
meas tran vod_late_1 find vod at=2.55u
meas tran vod_late_2 find vod at=4.65u
meas tran vod_late_3 find vod at=6.75u
meas tran vod_late_4 find vod at=8.85u
print vod_1 vod_2 vod_3 vod_4 pix_1 pix_2 pix_3 pix_4 ref_1 ref_2 ref_3 ref_4
print in_cm_1 in_cm_2 in_cm_3 out_cm_1 out_cm_2 vcm_in_1
print vod_late_1 vod_late_2 vod_late_3 vod_late_4
rusage tranpoints
.endc
.end
