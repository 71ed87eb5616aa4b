Reeva loop gains by double injection: gain-of-4 loop, CM loop, four boost loops

* meas/stab.py fills in the corner's header and cells, and adds ota_loops, a copy of
* the ota cell with a break at the cascode gates on each boost net.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/sc_stage.sp
.include @ROOT@/tb/pixel.sp
@OTA_LOOPS@

* INJECTION SELECT
* Exactly one of these is 1 in each run.
.param v_main = 0 i_main = 0 v_cm = 0 i_cm = 0
.param v_gnl = 0 i_gnl = 0 v_gnr = 0 i_gnr = 0 v_gpl = 0 i_gpl = 0 v_gpr = 0 i_gpr = 0

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Iref vdda iref 10u

* CONTROLS
* Amplify mode at code 0, driven at 3.3 V levels since no level shifter is in the loop.
Vhi hi 0 {vdd}

* PIXEL AND REFERENCE LINES
* The lines' impedance sets the feedback factor near the crossing.
Vpix vpix 0 {vdd}
Vfd fd 0 2.6
Xpix fd vpix pix vpix 0 pixel
Xref fd vpix ref vpix 0 pixel

* COLUMN CORE
Xbias iref vbtail vbbn vbbp vbdac vbcm vcm_in vrefn vrefp vocm vdda 0 bias
Xota inp inn ap an xl xr cmfb_load vbtail vbbn vbbp vrefn vrefp vdda 0 ota_loops
Xtrim xl xr hi 0 0 0 0 0 0 hi hi hi hi hi 0 hi vbdac vdda 0 trim_dac
Xstage pix ref inp inn outp outn cmfb_drive 0 hi 0 hi 0 hi 0 hi 0 vbcm vocm vcm_in
+ vdda 0 sc_stage
Xlatch outn outp 0 dec vdda vddd 0 latch
Vddd vddd 0 {vddd}
Cloadp outp 0 2p
Cloadn outn 0 2p

* MAIN LOOP BREAK
* OTA outputs (driver) to the stage outputs (load), differential.
Vmp outp ap DC 0 AC {0.5*v_main}
Vmn outn an DC 0 AC {-0.5*v_main}
Imp 0 ap AC {0.5*i_main}
Imn 0 an AC {-0.5*i_main}

* CM LOOP BREAK
* CMFB output (driver) to the PMOS load gates (load).
Vcm cmfb_load cmfb_drive DC 0 AC {v_cm}
Icm 0 cmfb_drive AC {i_cm}

* BLEED PATHS
* 1 GOhm in series with the voltage that the switches leave on each capacitor at the
* end of reset. They carry no current at the operating point; 1 GOhm outweighs the
* kit's junction leakage (about 15 fA, 15 uV), which 1 POhm did not. They are open
* above their poles (640 Hz with Cf, 1.6 kHz with Cc) and noiseless.
Ebp bp cmfb_drive vocm vbcm 1
Rbp outp bp 1e9 noisy=0
Ebn bn cmfb_drive vocm vbcm 1
Rbn outn bn 1e9 noisy=0
Efp fp inp vocm vcm_in 1
Rfp outn fp 1e9 noisy=0
Efn fn inn vocm vcm_in 1
Rfn outp fn 1e9 noisy=0

* STARTING GUESS
* Newton from zero finds no operating point through the loops that the bleed paths
* close; a guess on the five loop nodes is enough.
.nodeset v(outp)={4*vdd/7} v(outn)={4*vdd/7} v(inp)={4*vdd/7-0.44} v(inn)={4*vdd/7-0.44}
+ v(cmfb_drive)={vdd-0.8}

.control
set num_threads=1
op
let out_cm_v = (v(outp) + v(outn))/2
let out_diff_mv = 1000*(v(outp) - v(outn))
let vocm_v = v(vocm)
print out_cm_v out_diff_mv vocm_v
@RUNS@
.endc
.end
