* Reeva gain-of-4 switched-capacitor stage

.subckt sc_stage pix ref inp inn outp outn cmfb s1 s1b s2 s2b s3 s3b cmsel cmselb clk
+ vbcm vocm vcm_in vdda vssa

* CAPACITOR ARRAY
* Cs = 4 Cu and Cf = Cu per side, Cu = 250 fF in cap_cmim, drawn as one
* common-centroid array (capbank).
Xcaps pix ref inp inn outp outn vssa capbank

* SWITCHES
XS1p inp vcm_in s1 s1b vdda vssa tgate
XS1n inn vcm_in s1 s1b vdda vssa tgate
XS2p inp outn s2 s2b vdda vssa tgate
XS2n inn outp s2 s2b vdda vssa tgate
XS3 outp outn s3 s3b vdda vssa tgate

* CMFB REFERENCE MUX
XMUXo vocm cmref cmselb cmsel vdda vssa tgate
XMUXi vcm_in cmref cmsel cmselb vdda vssa tgate

* CMFB PHASES
* The phases run while S2 or S3 is closed, so run = NAND(s2b, s3b). Its pull-down
* returns to s3, the complement of s3b, in place of a series NMOS, so that no node
* floats between two devices that are off (design notes, "Newton runaway in the
* clock path"). Near-minimum devices: the gate drives two clkgen inputs and changes
* only with the mode, so its speed does not matter.
XMrp1 run s2b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMrp2 run s3b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMrn1 run s2b s3 vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xclkgen clk run ph1 ph1b ph2 ph2b vdda vssa clkgen
Xcmfb outp outn cmfb cmref vbcm ph1 ph1b ph2 ph2b vdda vssa cmfb

* WIRE LOADS
XCwp inp vssa cparasitic C=5f
XCwn inn vssa cparasitic C=5f
XCwop outp vssa cparasitic C=10f
XCwon outn vssa cparasitic C=10f
.ends sc_stage
