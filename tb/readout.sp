Reeva readout: calibration, a read-mode episode, a dark and a full-scale readout

.include ../spice/column.sp
.include pixel.sp

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u

* CLOCK AND CONTROLS
* Control edges sit 50 ns from any clock edge, away from the bridges' delays. The
* read-mode episode lasts six clocks and is followed by eight clocks of reset, as
* the interface asks before the next readout. Each amplify phase lasts a microsecond,
* twice the settling time that the specification allows.
Vclk clk_src 0 PULSE(0 {vddd} 0 1n 1n 99n 200n)
Rclk clk_src clk 50
Vrstn rstn 0 PWL(0 0 1.05u 0 1.051u {vddd})
Vcolrst colrst 0 PWL(0 {vddd} 15.85u {vddd} 15.851u 0 17.05u 0 17.051u {vddd} 18.05u {vddd} 18.051u 0)
Vread readreq 0 PWL(0 0 13.05u 0 13.051u {vddd} 14.25u {vddd} 14.251u 0)

* PIXEL AND REFERENCE LINES
* Full scale: the reference line falls 0.25 V and the pixel line 0.5 V, through the
* follower's gain of about 0.85, with 10 ns edges at the floating diffusions. col_rst
* falls at 18.05 us and the logic opens S1 and S3 on the clock edge at 18.2 us; the
* lines move 50 ns later, so that no part of the step is sampled.
Vfd fd 0 PWL(0 2.6 18.25u 2.6 18.26u 2.012)
Vfdr fdr 0 PWL(0 2.6 18.25u 2.6 18.26u 2.306)
Vpix vpix 0 {vdd}
Xpix fd vpix pix vpix 0 pixel
Xref fdr vpix ref vpix 0 pixel

* COLUMN AND LOAD
Xcol pix ref outp outn iref dec clk s1 s2 s3 lclk cmsel u5 u4 u3 u2 u1 u0 half
+ vdda vddd 0 column
Cloadp outp 0 2p
Cloadn outn 0 2p

* BLEED PATHS
.include bleed_start.sp

* LOGIC
.include logic.sp

.control
set num_threads=1

* TOLERANCES
* ngspice drops trtol to 1 when XSPICE devices are present, which tripled the time
* points at every clock edge. xtrtol sets it back to the default of 7, with reltol
* at 5e-4 and a 5 ns step limit, as in the calibration decks. At 1e-3 a mismatch
* sample stopped from the trim DAC's drain nodes (design notes, "Newton runaway in
* the clock path").
set xtrtol=7
option reltol=5e-4
save outp outn pix ref caldone xcol.vocm u5 u4 u3 u2 u1 u0
tran 5n 19.45u
meas tran cm_reset avg v(outp) from=12.8u to=13.0u
meas tran vocm_v avg v(xcol.vocm) from=12.8u to=13.0u
meas tran tdone when v(caldone)=0.6 rise=1
let vod = v(outp) - v(outn)
let vid = v(pix) - v(ref)
meas tran od avg vod from=16.85u to=17.05u
meas tran ofs avg vod from=19.25u to=19.45u
meas tran pd0 find vid at=15.8u
meas tran pd1 find vid at=16.95u
meas tran pf0 find vid at=18.0u
meas tran pf1 find vid at=19.35u
let out_dark_v = od
let out_full_v = ofs
let gain = (ofs - od)/((pf1 - pf0) - (pd1 - pd0))
let cm_err_mv = 1000*(cm_reset - vocm_v)
let t_cal_us = (tdone - 1.051u)*1e6
let code = 32*(v(u5)[length(time)-1] gt 0.6) + 16*(v(u4)[length(time)-1] gt 0.6) + 8*(v(u3)[length(time)-1] gt 0.6) + 4*(v(u2)[length(time)-1] gt 0.6) + 2*(v(u1)[length(time)-1] gt 0.6) + (v(u0)[length(time)-1] gt 0.6) - 32
print out_dark_v out_full_v cm_err_mv t_cal_us code gain

* waveforms for the datasheet's readout plot
set wr_singlescale
set wr_vecnames
wrdata readout.dat vod vid caldone
.endc
.end
