v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCp model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=cmfb}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=outp}
T {100 fF} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CSp model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=botp}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=topp}
T {50 fF} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNTOP1p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=cmref}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=ph1}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=topp}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vssa}
T {small switches keep the injected charge low} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPTOP1p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=topp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ph1b}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=cmref}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNTOP2p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=ph2}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=topp}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPTOP2p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=topp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ph2b}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNBOT1p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=vbcm}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=ph1}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=botp}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPBOT1p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l25 lab=botp}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=ph1b}
C {lab_pin.sym} 1620 -30 0 1 {name=l27 lab=vbcm}
C {lab_pin.sym} 1620 0 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MNBOT2p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l29 lab=cmfb}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=ph2}
C {lab_pin.sym} 1820 30 0 1 {name=l31 lab=botp}
C {lab_pin.sym} 1820 0 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPBOT2p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l33 lab=botp}
C {lab_pin.sym} 1980 0 0 0 {name=l34 lab=ph2b}
C {lab_pin.sym} 2020 -30 0 1 {name=l35 lab=cmfb}
C {lab_pin.sym} 2020 0 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CCn model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l37 lab=cmfb}
C {lab_pin.sym} 200 230 0 1 {name=l38 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CSn model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l39 lab=botn}
C {lab_pin.sym} 400 230 0 1 {name=l40 lab=topn}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNTOP1n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=cmref}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=ph1}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=topn}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPTOP1n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l45 lab=topn}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=ph1b}
C {lab_pin.sym} 820 170 0 1 {name=l47 lab=cmref}
C {lab_pin.sym} 820 200 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNTOP2n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=ph2}
C {lab_pin.sym} 1020 230 0 1 {name=l51 lab=topn}
C {lab_pin.sym} 1020 200 0 1 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPTOP2n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l53 lab=topn}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=ph2b}
C {lab_pin.sym} 1220 170 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 1220 200 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MNBOT1n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l57 lab=vbcm}
C {lab_pin.sym} 1380 200 0 0 {name=l58 lab=ph1}
C {lab_pin.sym} 1420 230 0 1 {name=l59 lab=botn}
C {lab_pin.sym} 1420 200 0 1 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MPBOT1n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l61 lab=botn}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=ph1b}
C {lab_pin.sym} 1620 170 0 1 {name=l63 lab=vbcm}
C {lab_pin.sym} 1620 200 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MNBOT2n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l65 lab=cmfb}
C {lab_pin.sym} 1780 200 0 0 {name=l66 lab=ph2}
C {lab_pin.sym} 1820 230 0 1 {name=l67 lab=botn}
C {lab_pin.sym} 1820 200 0 1 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPBOT2n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l69 lab=botn}
C {lab_pin.sym} 1980 200 0 0 {name=l70 lab=ph2b}
C {lab_pin.sym} 2020 170 0 1 {name=l71 lab=cmfb}
C {lab_pin.sym} 2020 200 0 1 {name=l72 lab=vdda}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} 0 -380 0 0 {name=p2 lab=outn}
C {opin.sym} 0 -360 0 0 {name=p3 lab=cmfb}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=cmref}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=vbcm}
C {ipin.sym} 0 -300 0 0 {name=p6 lab=ph1}
C {ipin.sym} 0 -280 0 0 {name=p7 lab=ph1b}
C {ipin.sym} 0 -260 0 0 {name=p8 lab=ph2}
C {ipin.sym} 0 -240 0 0 {name=p9 lab=ph2b}
C {iopin.sym} 0 -220 0 0 {name=p10 lab=vdda}
C {iopin.sym} 0 -200 0 0 {name=p11 lab=vssa}
