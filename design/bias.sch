v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB0 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vbtail}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vssa}
T {10 uA, 1/8 of the tail M0} 240 40 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RBOT w=1e-6 l=312.81e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 400 230 0 1 {name=l42 lab=vssa}
T {tail at reset} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=vrefn}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=vbbp}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 620 200 0 1 {name=l46 lab=vdda}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RTOP w=1e-6 l=499.73e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=l47 lab=vrefn}
C {lab_pin.sym} 800 230 0 1 {name=l48 lab=tail}
T {Vds of M1 at reset} 840 240 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MPD l=20u w=10u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l65 lab=vbdac}
C {lab_pin.sym} 1780 200 0 0 {name=l66 lab=vbdac}
C {lab_pin.sym} 1820 170 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 1820 200 0 1 {name=l68 lab=vdda}
T {ten trim units} 1840 240 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RC w=1e-6 l=225.88e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l77 lab=vbcm}
C {lab_pin.sym} 400 430 0 1 {name=l78 lab=cascode}
T {Vsd of M7} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RV1 w=0.5e-6 l=453.58e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 600 430 0 1 {name=l80 lab=div1}
T {4 of 7 units below vocm} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RV2 w=0.5e-6 l=453.58e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=l81 lab=div1}
C {lab_pin.sym} 800 430 0 1 {name=l82 lab=div2}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RV3 w=0.5e-6 l=453.58e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 1 {name=l83 lab=div2}
C {lab_pin.sym} 1000 430 0 1 {name=l84 lab=vocm}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RV4 w=0.5e-6 l=453.58e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l85 lab=vocm}
C {lab_pin.sym} 1200 430 0 1 {name=l86 lab=div4}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RV5 w=0.5e-6 l=453.58e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 1 {name=l87 lab=div4}
C {lab_pin.sym} 1400 430 0 1 {name=l88 lab=div5}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RV6 w=0.5e-6 l=453.58e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 1 {name=l89 lab=div5}
C {lab_pin.sym} 1600 430 0 1 {name=l90 lab=div6}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RV7 w=0.5e-6 l=453.58e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 1 {name=l91 lab=div6}
C {lab_pin.sym} 1800 430 0 1 {name=l92 lab=vssa}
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
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l105 lab=vbtail}
C {lab_pin.sym} 1200 630 0 1 {name=l106 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l107 lab=vbbn}
C {lab_pin.sym} 1400 630 0 1 {name=l108 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l109 lab=vbbp}
C {lab_pin.sym} 1600 630 0 1 {name=l110 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l111 lab=vbdac}
C {lab_pin.sym} 1800 630 0 1 {name=l112 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l113 lab=vbcm}
C {lab_pin.sym} 2000 630 0 1 {name=l114 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l115 lab=vcm_in}
C {lab_pin.sym} 200 830 0 1 {name=l116 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=Cw7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l117 lab=vrefn}
C {lab_pin.sym} 400 830 0 1 {name=l118 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l119 lab=vrefp}
C {lab_pin.sym} 600 830 0 1 {name=l120 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l121 lab=vocm}
C {lab_pin.sym} 800 830 0 1 {name=l122 lab=vssa}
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
