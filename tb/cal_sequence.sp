* Calibration sequence of the cal and cal_step benches: a pre-trim read at code 0
* under reset, the calibration through the logic, and a read at the final code.
* The including deck drives the floating diffusions fd and fdr.

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u

* CLOCK AND CONTROLS
* The pre-trim read lasts ten clocks and the final read nine. At ff_hot the
* final read still moved by 0.4 mV in its sixth clock. rst_n is released six
* clocks after the pre-trim read, and the first integration starts two clocks
* later, when the common mode is back at vocm. Every control edge sits 50 ns from
* a clock edge, away from the bridges' delays.
Vclk clk_src 0 PULSE(0 {vddd} 0 1n 1n 99n 200n)
Rclk clk_src clk 50
Vrstn rstn 0 PWL(0 0 3.25u 0 3.251u {vddd})
Vcolrst colrst 0 0
Vread readreq 0 PWL(0 {vddd} 1.95u {vddd} 1.951u 0 15.05u 0 15.051u {vddd})

* PIXEL AND REFERENCE LINES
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
* at 5e-4 and a 5 ns step limit. At reltol 1e-3 or a 25 ns limit, runs still stopped
* once in about thirty, from the trim DAC's drain nodes or the level shifters
* (design notes, "Newton runaway in the clock path").
set xtrtol=7
option reltol=5e-4
save outp outn caldone u5 u4 u3 u2 u1 u0
tran 5n 17u
meas tran tdone when v(caldone)=0.6 rise=1
let t_cal_us = (tdone - 3.251u)*1e6
let code = 32*(v(u5)[length(time)-1] gt 0.6) + 16*(v(u4)[length(time)-1] gt 0.6) + 8*(v(u3)[length(time)-1] gt 0.6) + 4*(v(u2)[length(time)-1] gt 0.6) + 2*(v(u1)[length(time)-1] gt 0.6) + (v(u0)[length(time)-1] gt 0.6) - 32
print t_cal_us code

* offsets are read by meas/offset.py
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata cal.dat vod
.endc
