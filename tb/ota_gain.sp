Reeva OTA DC gain, loaded by its next stage, common mode through the real cmfb

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Iref vdda iref 10u
Vhi hi 0 {vdd}

* BIAS, OTA AND TRIM AT CODE 0
Xbias iref vbtail vbbn vbbp vbdac vbcm vcm_in vrefn vrefp vocm vdda 0 bias
Xota inp inn outp outn xl xr cmfb vbtail vbbn vbbp vrefn vrefp vdda 0 ota
Xtrim xl xr hi 0 0 0 0 0 0 hi hi hi hi hi 0 hi vbdac vdda 0 trim_dac

* CMFB IN AMPLIFY
* ph2 held, as clkgen leaves it in amplify, with the reference on vocm.
Xcmfb outp outn cmfb vocm vbcm 0 hi hi 0 vdda 0 cmfb

* NEXT STAGE
* Cs = 4 Cu and Cf = Cu per side, Cu = 250 fF as in sc_stage, and the 2 pF loads.
Vpix pix 0 DC 1.5 AC 0.5
Vref ref 0 DC 1.5 AC -0.5
XCsp1 pix inp cap_cmim w=12.85u l=12.85u
XCsp2 pix inp cap_cmim w=12.85u l=12.85u
XCsp3 pix inp cap_cmim w=12.85u l=12.85u
XCsp4 pix inp cap_cmim w=12.85u l=12.85u
XCsn1 ref inn cap_cmim w=12.85u l=12.85u
XCsn2 ref inn cap_cmim w=12.85u l=12.85u
XCsn3 ref inn cap_cmim w=12.85u l=12.85u
XCsn4 ref inn cap_cmim w=12.85u l=12.85u
XCfp inp outn cap_cmim w=12.85u l=12.85u
XCfn inn outp cap_cmim w=12.85u l=12.85u
Cloadp outp 0 2p
Cloadn outn 0 2p

* BLEED PATHS
* As in the gain bench: 1 GOhm in series with the voltage that the switches leave on
* each CMFB Cc (vocm - vbcm) and each Cf (vocm - vcm_in). They carry no current at the
* operating point and are noiseless.
Ebp bp cmfb vocm vbcm 1
Rbp outp bp 1e9 noisy=0
Ebn bn cmfb vocm vbcm 1
Rbn outn bn 1e9 noisy=0
Efp fp inp vocm vcm_in 1
Rfp outn fp 1e9 noisy=0
Efn fn inn vocm vcm_in 1
Rfn outp fn 1e9 noisy=0

* STARTING GUESS
* The same guess as opguess.sp, on the nets that the drawn core labels.
.nodeset v(outp)={4*vdd/7} v(outn)={4*vdd/7} v(inp)={4*vdd/7-0.44} v(inn)={4*vdd/7-0.44}
+ v(cmfb)={vdd-0.8} v(xl)=0.87 v(xr)=0.87 v(xota.yl)={vdd-0.35} v(xota.yr)={vdd-0.35}
+ v(xota.gnl)=1.76 v(xota.gnr)=1.76 v(xota.gpl)={vdd-1.05} v(xota.gpr)={vdd-1.05}
+ v(xota.tail)={4*vdd/7-1.29}

.control
set num_threads=1
* A transient operating point would leave the common-mode loop unsettled behind the
* bleed paths, so that fallback is deselected (step 0) and a failed op prints no gain.
* optran's first three entries override noopiter, gminsteps and srcsteps.
optran 0 1 1 0 10u 0
op
let out_cm_v = (v(outp) + v(outn))/2
let out_diff_mv = 1000*(v(outp) - v(outn))
let vocm_v = v(vocm)
let in_cm_v = (v(inp) + v(inn))/2
let xl_v = v(xl)
let vrefn_v = v(vrefn)
let yl_v = v(xota.yl)
let vrefp_v = v(vrefp)
print out_cm_v out_diff_mv vocm_v in_cm_v xl_v vrefn_v yl_v vrefp_v
* The gain counts only from an operating point with the output common mode at vocm
* and the cascode sources at their references.
let cascodes_ok = abs(xl_v - vrefn_v) lt 0.05 and abs(yl_v - vrefp_v) lt 0.05
let point_ok = abs(out_cm_v - vocm_v) lt 0.05 and cascodes_ok
if point_ok
  ac dec 10 1 1k
  let a_ota = mag(v(outp,outn))/mag(v(inp,inn))
  meas ac a0 find a_ota at=1
  let a0_db = 20*log10(a0)
  print a0_db
else
  echo "error: operating point off, so no gain is printed"
end
.endc
.end
