Reeva model bench: trim codes, transfer, input node and noise of the stage

* model/bench.py fills in the corner's header and cells, the readout's levels and
* one probe of each capacitor kind that the capacitor array uses.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/sc_stage.sp

* MODE
* read: read mode (S2 closed, cmref on vcm_in), else amplify; s3_on closes S3 alone.
.param read = 1 s3_on = 0
.param probe_p = 0 probe_n = 0 line_ac = 0

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u

* CONTROLS
* At vdda levels, with no level shifter in the way. The clock is held low.
Vs2 s2 0 {vdd*read}
Vs2b s2b 0 {vdd*(1-read)}
Vcms cmsel 0 {vdd*read}
Vcmsb cmselb 0 {vdd*(1-read)}
Vs3 s3 0 {vdd*s3_on}
Vs3b s3b 0 {vdd*(1-s3_on)}
Vhi hi 0 {vdd}

* CODE WORD
* The word u = c + 32 starts at code 0, then counts up from code -32, one code a
* slot, then holds code 0 with the half-step unit on for a last, longer slot. Each bit is a PWL source with
* 2 ns edges at vdda level.
@CODE_WORD@

* LINES
* Quiet ideal lines: at DC the capacitors are open, and the noise is the column's.
Vpixl pix 0 DC 1.5 AC {0.5*line_ac}
Vrefl ref 0 DC 1.5 AC {-0.5*line_ac}

* COLUMN CORE
Xbias iref vbtail vbbn vbbp vbdac vbcm vcm_in vrefn vrefp vocm vdda 0 bias
Xota inp inn outp outn xl xr cmfb vbtail vbbn vbbp vrefn vrefp vdda 0 ota
Xtrim xl xr u5 u4 u3 u2 u1 u0 ub5 ub4 ub3 ub2 ub1 ub0 half halfb vbdac vdda 0 trim_dac
Xstage pix ref inp inn outp outn cmfb 0 hi s2 s2b s3 s3b cmsel cmselb 0 vbcm vocm vcm_in
+ vdda 0 sc_stage
Xlatch outp outn 0 dec vdda vddd 0 latch
Cloadp outp 0 2p
Cloadn outn 0 2p

* INPUT NODE PROBES
* Open circuits except in the runs that set them.
Iprobep 0 inp DC 0 AC {probe_p}
Iproben 0 inn DC 0 AC {probe_n}

* BLEED PATHS
* As in the gain bench, 1 GOhm in series with the voltage that the switches leave
* on each capacitor: vocm - vbcm on each CMFB Cc (vcm_in - vbcm in read mode) and
* vocm - vcm_in on each Cf. In amplify, the Cf paths also lower the input common
* mode by dcm and move outp up and outn down by swing.
.param dcm0 = 0 swing0 = 0 rcf = 1e9
Ecr cr cr1 vocm 0 {1 - read}
Ecr1 cr1 0 vcm_in 0 {read}
Ebp bp cmfb cr vbcm 1
Rbp outp bp 1e9 noisy=0
Ebn bn cmfb cr vbcm 1
Rbn outn bn 1e9 noisy=0
Efp fp fp1 vocm vcm_in {1 - read}
Vfp fp1 inp {(dcm0 - swing0)*(1 - read)}
Rfp outn fp {rcf} noisy=0
Efn fn fn1 vocm vcm_in {1 - read}
Vfn fn1 inn {(dcm0 + swing0)*(1 - read)}
Rfn outp fn {rcf} noisy=0

* CAPACITOR PROBES
* One instance of each capacitor kind in the array, alone between a node and ground.
@UNITS@

* STARTING GUESS
.nodeset v(outp)={4*vdd/7 - 0.44*read + swing0} v(outn)={4*vdd/7 - 0.44*read - swing0}
+ v(inp)={4*vdd/7 - 0.44 - dcm0} v(inn)={4*vdd/7 - 0.44 - dcm0} v(cmfb)={vdd-0.8}
+ v(xl)=0.87 v(xr)=0.87 v(xota.yl)={vdd-0.35} v(xota.yr)={vdd-0.35} v(xota.gnl)=1.76
+ v(xota.gnr)=1.76 v(xota.gpl)={vdd-1.05} v(xota.gpr)={vdd-1.05}
+ v(xota.tail)={4*vdd/7 - 1.29 - dcm0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn inp inn @UNIT_NODES@

* TRIM
* Read mode at every code, each read 2 ns before the end of its slot.
tran 1n @TRIM_STOP@ 0 10n
let vod = v(outp) - v(outn)
wrdata trim.dat vod
destroy all

* BALANCED POINT
* Amplify at code 0, inputs at vcm_in and outputs at vocm, as in an integration.
alterparam read = 0
alterparam line_ac = 1
reset
op
let out_cm_v = (v(outp) + v(outn))/2
let out_diff_mv = 1000*(v(outp) - v(outn))
let in_cm_v = (v(inp) + v(inn))/2
let vid_balanced = v(inp) - v(inn)
let vod_balanced = v(outp) - v(outn)
print out_cm_v out_diff_mv in_cm_v vid_balanced vod_balanced

* The OTA's gain at 1 Hz is A0. At 100 kHz it has fallen to gm1/(w Cout), with Cf
* on the virtual ground as on the held input of an integration.
ac dec 1 1 100k
let a_ota = mag(v(outp,outn)/v(inp,inn))
meas ac a0 find a_ota at=1
meas ac a_100k find a_ota at=100k
let gm_over_c = 2*pi*100e3*a_100k
print a0 gm_over_c
@UNIT_PRINT@

* OTA NOISE
noise v(outp,outn) Vpixl dec 20 10k 100meg
setplot noise1
wrdata noise.dat onoise_spectrum
destroy all

* LEVELS
* The readout's two levels, held by the Cf bleed paths. 1 MOhm there conditions
* Newton, where 1 GOhm left the levels without an operating point, and changes
* nothing at DC: no current flows through them but the inputs' leakage.
alterparam line_ac = 0
alterparam rcf = 1e6
alterparam dcm0 = @DCM1@
alterparam swing0 = @SWING1@
reset
op
let vod_level_1 = v(outp) - v(outn)
let vid_level_1 = v(inp) - v(inn)
let out_cm_level_1 = (v(outp) + v(outn))/2
let in_cm_level_1 = (v(inp) + v(inn))/2
print vod_level_1 vid_level_1 out_cm_level_1 in_cm_level_1
alterparam dcm0 = @DCM2@
alterparam swing0 = @SWING2@
reset
op
let vod_level_2 = v(outp) - v(outn)
let vid_level_2 = v(inp) - v(inn)
let out_cm_level_2 = (v(outp) + v(outn))/2
let in_cm_level_2 = (v(inp) + v(inn))/2
print vod_level_2 vid_level_2 out_cm_level_2 in_cm_level_2

* INPUT NODES
* S3 closed and S1 open: each input node alone driven by a probe current, with the
* outputs held together and the lines still.
alterparam rcf = 1e9
alterparam dcm0 = 0
alterparam swing0 = 0
alterparam s3_on = 1
alterparam probe_p = 1
reset
ac lin 1 100k 100k
wrdata probe_p.dat v(inp) v(inn) v(outp) v(outn)
alterparam probe_p = 0
alterparam probe_n = 1
reset
ac lin 1 100k 100k
wrdata probe_n.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
