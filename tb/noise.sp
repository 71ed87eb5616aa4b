Reeva input-referred noise: .noise in amplify plus kT/C of the input and output samples

.include ../spice/column.sp

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u

* CONTROLS
* Amplify mode at code 0: every switch of the stage open, the CMFB phases held.
* s1_on and s3_on close S1 or S3 alone for the capacitance runs.
.param s1_on = 0 s3_on = 0
Vclk clk_src 0 0
Rclk clk_src clk 50
Vs1 s1_o 0 {vddd*s1_on}
Rs1 s1_o s1 2k
Rs2 0 s2 2k
Vs3 s3_o 0 {vddd*s3_on}
Rs3 s3_o s3 2k
Rlclk 0 lclk 2k
Rcmsel 0 cmsel 2k
Rhalf 0 half 2k
Vu5 u5_o 0 {vddd}
Ru5 u5_o u5 2k
Ru4 0 u4 2k
Ru3 0 u3 2k
Ru2 0 u2 2k
Ru1 0 u1 2k
Ru0 0 u0 2k

* INPUT LINES
* The lines are driven by quiet sources, so only the column's own noise is counted.
.param line_ac = 1
Vpixl pix 0 DC 1.5 AC {0.5*line_ac}
Vrefl ref 0 DC 1.5 AC {-0.5*line_ac}

* TEMPERATURE FOR kT/C
Btemp tk 0 V=temper+273.15

* CAPACITANCE PROBES
* Open circuits except in the runs that set them.
.param probe_p = 0 probe_n = 0 probe_out = 0
Iprobep 0 xcol.inp DC 0 AC {probe_p}
Iproben 0 xcol.inn DC 0 AC {probe_n}
Iprobeo outn outp DC 0 AC {probe_out}

* COLUMN AND LOAD
Xcol pix ref outp outn iref dec clk s1 s2 s3 lclk cmsel u5 u4 u3 u2 u1 u0 half
+ vdda vddd 0 column
Cloadp outp 0 2p
Cloadn outn 0 2p

* BLEED PATHS
* 1 GOhm in series with the voltage that the switches leave on each capacitor at the
* end of reset: vocm - vbcm on each CMFB Cc and vocm - vcm_in on each Cf. They carry
* no current at the operating point. The kit's junction leakage at inp, inn and cmfb is
* about 15 fA: 1 GOhm holds those nodes within 15 uV, where 1 POhm left them volts off
* and no operating point was found. The paths are noiseless, and open above their
* poles (640 Hz with Cf, 1.6 kHz with Cc), so closed-loop figures are read at 100 kHz.
Ebp bp xcol.cmfb xcol.vocm xcol.vbcm 1
Rbp outp bp 1e9 noisy=0
Ebn bn xcol.cmfb xcol.vocm xcol.vbcm 1
Rbn outn bn 1e9 noisy=0
Efp fp xcol.inp xcol.vocm xcol.vcm_in 1
Rfp outn fp 1e9 noisy=0
Efn fn xcol.inn xcol.vocm xcol.vcm_in 1
Rfn outp fn 1e9 noisy=0

* STARTING GUESS
* UNIT PROBE
* One cap_cmim unit of the array's size, both plates grounded, gives the kit's Cu at
* this corner. The array itself is extracted, so its units carry no fixed names.
XCunit 0 0 cap_cmim w=12.85u l=12.85u

.include opguess.sp

.control
set num_threads=1
op
let out_cm_v = (v(outp) + v(outn))/2
let out_diff_mv = 1000*(v(outp) - v(outn))
let vocm_v = v(xcol.vocm)
let kelvin = v(tk)
set kelvin = "$&kelvin"
print out_cm_v out_diff_mv vocm_v
ac lin 1 100k 100k
let gain = mag(v(outp) - v(outn))
set gain = "$&gain"

* OTA NOISE
* .noise is read from 10 kHz, 16 times above the Cf bleed pole. Below it the density
* is taken as flicker noise, K/f with K = S(10 kHz) 10 kHz, down to 1 Hz.
noise v(outp,outn) Vpixl dec 20 10k 1g
setplot noise1
let s_low = (onoise_spectrum[0]/$gain)^2
set s_low = "$&s_low"
setplot noise2
let vn_ota = onoise_total/$gain
let vn_flicker = sqrt($s_low*10e3*ln(10e3))

* SAMPLING CAPACITORS
* Cs is four units a side.
let cs_p = 4*@c.xcunit.c1[capacitance]
let cs_n = 4*@c.xcunit.c1[capacitance]
let cf_p = @c.xcunit.c1[capacitance]
set cs_p = "$&cs_p"
set cs_n = "$&cs_n"

* INPUT SAMPLE
* S1 and S3 open on the same clock edge. The charge left on each input node has a
* variance of kT times the node's whole capacitance with the shorted outputs held
* (Cs, Cf, the OTA's gate and the wiring), read as its susceptance at 100 kHz with
* S1 open and S3 still closed.
alterparam line_ac = 0
alterparam s3_on = 1
alterparam probe_p = 1
reset
op
let in_cm_s3_v = (v(xcol.inp) + v(xcol.inn))/2
let vcm_in_s3_v = v(xcol.vcm_in)
print in_cm_s3_v vcm_in_s3_v
ac lin 1 100k 100k
let c_node_p = imag(1/v(xcol.inp))/(2*pi*100e3)
set c_node_p = "$&c_node_p"
alterparam probe_p = 0
alterparam probe_n = 1
reset
ac lin 1 100k 100k
let c_node_n = imag(1/v(xcol.inn))/(2*pi*100e3)
set c_node_n = "$&c_node_n"

* OUTPUT SAMPLE
* S3 opens with S1 closed: the differential output keeps kT over the capacitance
* between outp and outn, which Cf carries into the amplify phase.
alterparam s3_on = 0
alterparam s1_on = 1
alterparam probe_n = 0
alterparam probe_out = 1
reset
op
let out_cm_s1_v = (v(outp) + v(outn))/2
let vocm_s1_v = v(xcol.vocm)
print out_cm_s1_v vocm_s1_v
ac lin 1 100k 100k
let c_out = imag(1/v(outp,outn))/(2*pi*100e3)
set c_out = "$&c_out"

* SUM
setplot noise2
let k_boltzmann = 1.380649e-23
let vn_ktc = sqrt(k_boltzmann*$kelvin*($c_node_p/$cs_p^2 + $c_node_n/$cs_n^2))
let vn_ktc_out = sqrt(k_boltzmann*$kelvin/$c_out)/$gain
let cs_ff = 1e15*$cs_p
let cf_ff = 1e15*cf_p
let c_node_ff = 1e15*$c_node_p
let c_out_ff = 1e15*$c_out
let vn_ota_uv = 1e6*vn_ota
let vn_flicker_uv = 1e6*vn_flicker
let vn_ktc_uv = 1e6*vn_ktc
let vn_ktc_out_uv = 1e6*vn_ktc_out
let vn_in_uv = 1e6*sqrt(vn_ota^2 + vn_flicker^2 + vn_ktc^2 + vn_ktc_out^2)
print cs_ff cf_ff c_node_ff c_out_ff
print vn_ota_uv vn_flicker_uv vn_ktc_uv vn_ktc_out_uv vn_in_uv
.endc
.end
