Reeva supply power over a readout at 3.3 V

.include ../spice/column.sp
.include pixel.sp

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u

* CLOCK AND CONTROLS
* Logic levels reach the column through 2 kOhm, as from the calibration logic.
* Two readouts at code 0: reset and sample for 1 us, amplify for 2 us, with a full-scale
* step in the second.
Vclk clk_src 0 PULSE(0 {vddd} 0 1n 1n 99n 200n)
Rclk clk_src clk 50
Vs1 s1_o 0 PWL(0 {vddd} 1.05u {vddd} 1.051u 0 3.05u 0 3.051u {vddd} 4.05u {vddd} 4.051u 0)
Vs3 s3_o 0 PWL(0 {vddd} 1.05u {vddd} 1.051u 0 3.05u 0 3.051u {vddd} 4.05u {vddd} 4.051u 0)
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
* The lines have their own supply, so their current is not counted in the column's.
* Full scale in the second readout: reference line down 0.25 V, pixel line down 0.5 V.
Vfd fd 0 PWL(0 2.6 4.2u 2.6 4.21u 2.012)
Vfdr fdr 0 PWL(0 2.6 4.2u 2.6 4.21u 2.306)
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
* reltol at its default and a 25 ns step limit between clock edges, as in the
* logic-driven benches
option reltol=1e-3
save vdda vddd vdda#branch vddd#branch
tran 5n 6.05u 0 25n
meas tran ia avg vdda#branch from=0.05u to=6.05u
meas tran id avg vddd#branch from=0.05u to=6.05u
let i_vdda_ua = -1e6*ia
let i_vddd_ua = -1e6*id
let p_mw = 1000*(-ia*v(vdda)[0] - id*v(vddd)[0])
print i_vdda_ua i_vddd_ua p_mw
.endc
.end
