v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB0 w=2e-6 l=1.27e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=vbtail}
T {joins the gate line, no DC current} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=vbbp}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vbtail}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=2u w=4.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=cascode}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=vbtail}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=vssa}
C {lab_pin.sym} 820 0 0 1 {name=l14 lab=vssa}
T {load current less the trim units on one side} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN3 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 lab=pairtail}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vbtail}
C {lab_pin.sym} 1020 30 0 1 {name=l17 lab=vssa}
C {lab_pin.sym} 1020 0 0 1 {name=l18 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vbbp}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=vbbp}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vdda}
T {half of the 4u/2u boost_n tail} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=vbbn}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=vbbp}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l27 lab=vbbn}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vbbn}
C {lab_pin.sym} 1620 30 0 1 {name=l29 lab=vssa}
C {lab_pin.sym} 1620 0 0 1 {name=l30 lab=vssa}
T {half of the 4u/2u boost_p tail} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP3 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l31 lab=vcmhigh}
C {lab_pin.sym} 1780 0 0 0 {name=l32 lab=vbbp}
C {lab_pin.sym} 1820 -30 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1820 0 0 1 {name=l34 lab=vdda}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RD w=2e-6 l=50.73e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l35 lab=vcmhigh}
C {lab_pin.sym} 2000 30 0 1 {name=l36 lab=vcm_in}
T {sets the trim step} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MR1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=vcm_in}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=vcm_in}
C {lab_pin.sym} 220 230 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=vssa}
T {one finger of M1 at 5 uA} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=vrefn}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=vbbp}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 620 200 0 1 {name=l46 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MA l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l49 lab=vbdac}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=vcmhigh}
C {lab_pin.sym} 1020 230 0 1 {name=l51 lab=pairtail}
C {lab_pin.sym} 1020 200 0 1 {name=l52 lab=vssa}
T {M1 density, long for matching} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MB l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l53 lab=mirror}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=vcm_in}
C {lab_pin.sym} 1220 230 0 1 {name=l55 lab=pairtail}
C {lab_pin.sym} 1220 200 0 1 {name=l56 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MPB l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l57 lab=mirror}
C {lab_pin.sym} 1380 200 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 1420 170 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 1420 200 0 1 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MPA l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l61 lab=vbdac}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 1620 170 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1620 200 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MR7 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l69 lab=vrefp}
C {lab_pin.sym} 1980 200 0 0 {name=l70 lab=vbcm}
C {lab_pin.sym} 2020 170 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 2020 200 0 1 {name=l72 lab=vdda}
T {one finger of M7} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MR5 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l73 lab=vbcm}
C {lab_pin.sym} 180 400 0 0 {name=l74 lab=cascode}
C {lab_pin.sym} 220 370 0 1 {name=l75 lab=vrefp}
C {lab_pin.sym} 220 400 0 1 {name=l76 lab=vrefp}
T {one finger of M5} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CV1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 2000 430 0 1 {name=l94 lab=vocm}
T {2 pF, C ratio matches the divider} 2040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CV2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l95 lab=vocm}
C {lab_pin.sym} 200 630 0 1 {name=l96 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CI model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l97 lab=vcm_in}
C {lab_pin.sym} 400 630 0 1 {name=l98 lab=vssa}
T {4 pF} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CN model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l99 lab=vrefn}
C {lab_pin.sym} 600 630 0 1 {name=l100 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CP model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 800 630 0 1 {name=l102 lab=vrefp}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CB model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 1000 630 0 1 {name=l104 lab=vbcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MB0A l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l201 lab=iref}
C {lab_pin.sym} 180 1000 0 0 {name=l202 lab=vbtail}
C {lab_pin.sym} 220 1030 0 1 {name=l203 lab=vssa}
C {lab_pin.sym} 220 1000 0 1 {name=l204 lab=vssa}
T {MB0 in halves, 10 uA, 1/8 of the tail M0} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MB0B l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l205 lab=iref}
C {lab_pin.sym} 380 1000 0 0 {name=l206 lab=vbtail}
C {lab_pin.sym} 420 1030 0 1 {name=l207 lab=vssa}
C {lab_pin.sym} 420 1000 0 1 {name=l208 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MPD1 l=20u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l209 lab=vdda}
C {lab_pin.sym} 580 1000 0 0 {name=l210 lab=vbdac}
C {lab_pin.sym} 620 1030 0 1 {name=l211 lab=vbdac}
C {lab_pin.sym} 620 1000 0 1 {name=l212 lab=vdda}
T {ten trim units, two to a row} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=MPD2 l=20u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l213 lab=vdda}
C {lab_pin.sym} 780 1000 0 0 {name=l214 lab=vbdac}
C {lab_pin.sym} 820 1030 0 1 {name=l215 lab=vbdac}
C {lab_pin.sym} 820 1000 0 1 {name=l216 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=MPD3 l=20u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 980 1000 0 0 {name=l218 lab=vbdac}
C {lab_pin.sym} 1020 1030 0 1 {name=l219 lab=vbdac}
C {lab_pin.sym} 1020 1000 0 1 {name=l220 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MPD4 l=20u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l221 lab=vdda}
C {lab_pin.sym} 1180 1000 0 0 {name=l222 lab=vbdac}
C {lab_pin.sym} 1220 1030 0 1 {name=l223 lab=vbdac}
C {lab_pin.sym} 1220 1000 0 1 {name=l224 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MPD5 l=20u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l225 lab=vdda}
C {lab_pin.sym} 1380 1000 0 0 {name=l226 lab=vbdac}
C {lab_pin.sym} 1420 1030 0 1 {name=l227 lab=vbdac}
C {lab_pin.sym} 1420 1000 0 1 {name=l228 lab=vdda}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RV1A w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 1 {name=l229 lab=vdda}
C {lab_pin.sym} 200 1230 0 1 {name=l230 lab=rv1_1}
T {4 of 7 units below vocm} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RV1B w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 1 {name=l231 lab=rv1_1}
C {lab_pin.sym} 400 1230 0 1 {name=l232 lab=rv1_2}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RV1C w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 1 {name=l233 lab=rv1_2}
C {lab_pin.sym} 600 1230 0 1 {name=l234 lab=rv1_3}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RV1D w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 1 {name=l235 lab=rv1_3}
C {lab_pin.sym} 800 1230 0 1 {name=l236 lab=div1}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RV2A w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l237 lab=div1}
C {lab_pin.sym} 1000 1230 0 1 {name=l238 lab=rv2_1}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RV2B w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l239 lab=rv2_1}
C {lab_pin.sym} 1200 1230 0 1 {name=l240 lab=rv2_2}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=RV2C w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1170 0 1 {name=l241 lab=rv2_2}
C {lab_pin.sym} 1400 1230 0 1 {name=l242 lab=rv2_3}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RV2D w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l243 lab=rv2_3}
C {lab_pin.sym} 1600 1230 0 1 {name=l244 lab=div2}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RV3A w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 1 {name=l245 lab=div2}
C {lab_pin.sym} 1800 1230 0 1 {name=l246 lab=rv3_1}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RV3B w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l247 lab=rv3_1}
C {lab_pin.sym} 2000 1230 0 1 {name=l248 lab=rv3_2}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=RV3C w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 1 {name=l249 lab=rv3_2}
C {lab_pin.sym} 200 1430 0 1 {name=l250 lab=rv3_3}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=RV3D w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l251 lab=rv3_3}
C {lab_pin.sym} 400 1430 0 1 {name=l252 lab=vocm}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=RV4A w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 1 {name=l253 lab=vocm}
C {lab_pin.sym} 600 1430 0 1 {name=l254 lab=rv4_1}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=RV4B w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1370 0 1 {name=l255 lab=rv4_1}
C {lab_pin.sym} 800 1430 0 1 {name=l256 lab=rv4_2}
C {sg13g2_pr/rppd.sym} 1000 1400 0 0 {name=RV4C w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l257 lab=rv4_2}
C {lab_pin.sym} 1000 1430 0 1 {name=l258 lab=rv4_3}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RV4D w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 1 {name=l259 lab=rv4_3}
C {lab_pin.sym} 1200 1430 0 1 {name=l260 lab=div4}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=RV5A w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1370 0 1 {name=l261 lab=div4}
C {lab_pin.sym} 1400 1430 0 1 {name=l262 lab=rv5_1}
C {sg13g2_pr/rppd.sym} 1600 1400 0 0 {name=RV5B w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1370 0 1 {name=l263 lab=rv5_1}
C {lab_pin.sym} 1600 1430 0 1 {name=l264 lab=rv5_2}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=RV5C w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1370 0 1 {name=l265 lab=rv5_2}
C {lab_pin.sym} 1800 1430 0 1 {name=l266 lab=rv5_3}
C {sg13g2_pr/rppd.sym} 2000 1400 0 0 {name=RV5D w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1370 0 1 {name=l267 lab=rv5_3}
C {lab_pin.sym} 2000 1430 0 1 {name=l268 lab=div5}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=RV6A w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 1 {name=l269 lab=div5}
C {lab_pin.sym} 200 1630 0 1 {name=l270 lab=rv6_1}
C {sg13g2_pr/rppd.sym} 400 1600 0 0 {name=RV6B w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1570 0 1 {name=l271 lab=rv6_1}
C {lab_pin.sym} 400 1630 0 1 {name=l272 lab=rv6_2}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RV6C w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 1 {name=l273 lab=rv6_2}
C {lab_pin.sym} 600 1630 0 1 {name=l274 lab=rv6_3}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=RV6D w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1570 0 1 {name=l275 lab=rv6_3}
C {lab_pin.sym} 800 1630 0 1 {name=l276 lab=div6}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=RV7A w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1570 0 1 {name=l277 lab=div6}
C {lab_pin.sym} 1000 1630 0 1 {name=l278 lab=rv7_1}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RV7B w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l279 lab=rv7_1}
C {lab_pin.sym} 1200 1630 0 1 {name=l280 lab=rv7_2}
C {sg13g2_pr/rppd.sym} 1400 1600 0 0 {name=RV7C w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1570 0 1 {name=l281 lab=rv7_2}
C {lab_pin.sym} 1400 1630 0 1 {name=l282 lab=rv7_3}
C {sg13g2_pr/rppd.sym} 1600 1600 0 0 {name=RV7D w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1570 0 1 {name=l283 lab=rv7_3}
C {lab_pin.sym} 1600 1630 0 1 {name=l284 lab=vssa}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=RTOPA w=1e-6 l=99.95e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1570 0 1 {name=l285 lab=vrefn}
C {lab_pin.sym} 1800 1630 0 1 {name=l286 lab=rtop_1}
T {Vds of M1 at reset} 1840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1600 0 0 {name=RTOPB w=1e-6 l=99.95e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1570 0 1 {name=l287 lab=rtop_1}
C {lab_pin.sym} 2000 1630 0 1 {name=l288 lab=rtop_2}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=RTOPC w=1e-6 l=99.95e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1770 0 1 {name=l289 lab=rtop_2}
C {lab_pin.sym} 200 1830 0 1 {name=l290 lab=rtop_3}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=RTOPD w=1e-6 l=99.94e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 1 {name=l291 lab=rtop_3}
C {lab_pin.sym} 400 1830 0 1 {name=l292 lab=rtop_4}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RTOPE w=1e-6 l=99.94e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 1 {name=l293 lab=rtop_4}
C {lab_pin.sym} 600 1830 0 1 {name=l294 lab=tail}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RBOTA w=1e-6 l=104.27e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 1 {name=l295 lab=tail}
C {lab_pin.sym} 800 1830 0 1 {name=l296 lab=rbot_1}
T {tail at reset} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RBOTB w=1e-6 l=104.27e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 1 {name=l297 lab=rbot_1}
C {lab_pin.sym} 1000 1830 0 1 {name=l298 lab=rbot_2}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RBOTC w=1e-6 l=104.27e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l299 lab=rbot_2}
C {lab_pin.sym} 1200 1830 0 1 {name=l300 lab=vssa}
C {sg13g2_pr/rppd.sym} 1400 1800 0 0 {name=RCA w=1e-6 l=112.94e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1770 0 1 {name=l301 lab=vbcm}
C {lab_pin.sym} 1400 1830 0 1 {name=l302 lab=rc_1}
T {Vsd of M7} 1440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=RCB w=1e-6 l=112.94e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 1 {name=l303 lab=rc_1}
C {lab_pin.sym} 1600 1830 0 1 {name=l304 lab=cascode}
T {DUMMIES, AS DRAWN} 200 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2100 0 0 {name=MD1 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l305 lab=iref}
C {lab_pin.sym} 180 2100 0 0 {name=l306 lab=vssa}
C {lab_pin.sym} 220 2130 0 1 {name=l307 lab=vssa}
C {lab_pin.sym} 220 2100 0 1 {name=l308 lab=vssa}
T {end fingers of the mirror rows and the pair: gate and outer side on the rail, inner side shares a drain} 240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2100 0 0 {name=MD2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l309 lab=iref}
C {lab_pin.sym} 380 2100 0 0 {name=l310 lab=vssa}
C {lab_pin.sym} 420 2130 0 1 {name=l311 lab=vssa}
C {lab_pin.sym} 420 2100 0 1 {name=l312 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2100 0 0 {name=MD3 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l313 lab=vbdac}
C {lab_pin.sym} 580 2100 0 0 {name=l314 lab=vssa}
C {lab_pin.sym} 620 2130 0 1 {name=l315 lab=vssa}
C {lab_pin.sym} 620 2100 0 1 {name=l316 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2100 0 0 {name=MD4 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l317 lab=vbdac}
C {lab_pin.sym} 780 2100 0 0 {name=l318 lab=vssa}
C {lab_pin.sym} 820 2130 0 1 {name=l319 lab=vssa}
C {lab_pin.sym} 820 2100 0 1 {name=l320 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2100 0 0 {name=MD5 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l321 lab=vdda}
C {lab_pin.sym} 980 2100 0 0 {name=l322 lab=vdda}
C {lab_pin.sym} 1020 2130 0 1 {name=l323 lab=vbbn}
C {lab_pin.sym} 1020 2100 0 1 {name=l324 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2100 0 0 {name=MD6 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l325 lab=vdda}
C {lab_pin.sym} 1180 2100 0 0 {name=l326 lab=vdda}
C {lab_pin.sym} 1220 2130 0 1 {name=l327 lab=vcmhigh}
C {lab_pin.sym} 1220 2100 0 1 {name=l328 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2100 0 0 {name=MD7 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l329 lab=vdda}
C {lab_pin.sym} 1380 2100 0 0 {name=l330 lab=vdda}
C {lab_pin.sym} 1420 2130 0 1 {name=l331 lab=vbdac}
C {lab_pin.sym} 1420 2100 0 1 {name=l332 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2100 0 0 {name=MD8 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l333 lab=vdda}
C {lab_pin.sym} 1580 2100 0 0 {name=l334 lab=vdda}
C {lab_pin.sym} 1620 2130 0 1 {name=l335 lab=mirror}
C {lab_pin.sym} 1620 2100 0 1 {name=l336 lab=vdda}
C {sg13g2_pr/rppd.sym} 200 2300 0 0 {name=RDM1 w=0.5e-6 l=113.39e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2270 0 1 {name=l337 lab=vssa}
C {lab_pin.sym} 200 2330 0 1 {name=l338 lab=vssa}
T {end segments of the resistor rows, both ends on vssa} 240 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2300 0 0 {name=RDM2 w=0.5e-6 l=113.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2270 0 1 {name=l339 lab=vssa}
C {lab_pin.sym} 400 2330 0 1 {name=l340 lab=vssa}
C {sg13g2_pr/rppd.sym} 600 2300 0 0 {name=RDM3 w=1e-6 l=99.95e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2270 0 1 {name=l341 lab=vssa}
C {lab_pin.sym} 600 2330 0 1 {name=l342 lab=vssa}
C {sg13g2_pr/rppd.sym} 800 2300 0 0 {name=RDM4 w=1e-6 l=112.94e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2270 0 1 {name=l343 lab=vssa}
C {lab_pin.sym} 800 2330 0 1 {name=l344 lab=vssa}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=iref}
C {opin.sym} 0 -380 0 0 {name=p2 lab=vbtail}
C {opin.sym} 0 -360 0 0 {name=p3 lab=vbbn}
C {opin.sym} 0 -340 0 0 {name=p4 lab=vbbp}
C {opin.sym} 0 -320 0 0 {name=p5 lab=vbdac}
C {opin.sym} 0 -300 0 0 {name=p6 lab=vbcm}
C {opin.sym} 0 -280 0 0 {name=p7 lab=vcm_in}
C {opin.sym} 0 -260 0 0 {name=p8 lab=vrefn}
C {opin.sym} 0 -240 0 0 {name=p9 lab=vrefp}
C {opin.sym} 0 -220 0 0 {name=p10 lab=vocm}
C {iopin.sym} 0 -200 0 0 {name=p11 lab=vdda}
C {iopin.sym} 0 -180 0 0 {name=p12 lab=vssa}
