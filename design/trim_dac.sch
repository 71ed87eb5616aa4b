v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MU0 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=drain0}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vbdac}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdda}
T {unit 1u/20u, about 120 nA} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MSL0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=xl}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ub0}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=drain0}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MSR0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=xr}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=u0}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=drain0}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MU1 l=20u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=drain1}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=vbdac}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MSL1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l17 lab=xl}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=ub1}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=drain1}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MSR1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=xr}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=u1}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=drain1}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MU2 l=20u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l25 lab=drain2}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=vbdac}
C {lab_pin.sym} 1420 -30 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSL2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l29 lab=xl}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=ub2}
C {lab_pin.sym} 1620 -30 0 1 {name=l31 lab=drain2}
C {lab_pin.sym} 1620 0 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MSR2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l33 lab=xr}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=u2}
C {lab_pin.sym} 1820 -30 0 1 {name=l35 lab=drain2}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MU3 l=20u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l37 lab=drain3}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=vbdac}
C {lab_pin.sym} 2020 -30 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 2020 0 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MSL3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l41 lab=xl}
C {lab_pin.sym} 180 200 0 0 {name=l42 lab=ub3}
C {lab_pin.sym} 220 170 0 1 {name=l43 lab=drain3}
C {lab_pin.sym} 220 200 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MSR3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l45 lab=xr}
C {lab_pin.sym} 380 200 0 0 {name=l46 lab=u3}
C {lab_pin.sym} 420 170 0 1 {name=l47 lab=drain3}
C {lab_pin.sym} 420 200 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MU4 l=20u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l49 lab=drain4}
C {lab_pin.sym} 580 200 0 0 {name=l50 lab=vbdac}
C {lab_pin.sym} 620 170 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 620 200 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MSL4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l53 lab=xl}
C {lab_pin.sym} 780 200 0 0 {name=l54 lab=ub4}
C {lab_pin.sym} 820 170 0 1 {name=l55 lab=drain4}
C {lab_pin.sym} 820 200 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MSR4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l57 lab=xr}
C {lab_pin.sym} 980 200 0 0 {name=l58 lab=u4}
C {lab_pin.sym} 1020 170 0 1 {name=l59 lab=drain4}
C {lab_pin.sym} 1020 200 0 1 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MU5 l=20u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l61 lab=drain5}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=vbdac}
C {lab_pin.sym} 1220 170 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1220 200 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MSL5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l65 lab=xl}
C {lab_pin.sym} 1380 200 0 0 {name=l66 lab=ub5}
C {lab_pin.sym} 1420 170 0 1 {name=l67 lab=drain5}
C {lab_pin.sym} 1420 200 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MSR5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l69 lab=xr}
C {lab_pin.sym} 1580 200 0 0 {name=l70 lab=u5}
C {lab_pin.sym} 1620 170 0 1 {name=l71 lab=drain5}
C {lab_pin.sym} 1620 200 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MUF l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l73 lab=drainf}
C {lab_pin.sym} 1780 200 0 0 {name=l74 lab=vbdac}
C {lab_pin.sym} 1820 170 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 1820 200 0 1 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MSF l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l77 lab=xr}
C {lab_pin.sym} 1980 200 0 0 {name=l78 lab=vssa}
C {lab_pin.sym} 2020 170 0 1 {name=l79 lab=drainf}
C {lab_pin.sym} 2020 200 0 1 {name=l80 lab=vdda}
T {always on, matches the switched units} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MUH l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l81 lab=drainh}
C {lab_pin.sym} 180 400 0 0 {name=l82 lab=vbdac}
C {lab_pin.sym} 220 370 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 220 400 0 1 {name=l84 lab=vdda}
T {one unit: Iu into xr is half a code step, since a step moves 2 Iu} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MSH l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l85 lab=xr}
C {lab_pin.sym} 380 400 0 0 {name=l86 lab=halfb}
C {lab_pin.sym} 420 370 0 1 {name=l87 lab=drainh}
C {lab_pin.sym} 420 400 0 1 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MSD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l89 lab=vssa}
C {lab_pin.sym} 580 400 0 0 {name=l90 lab=half}
C {lab_pin.sym} 620 370 0 1 {name=l91 lab=drainh}
C {lab_pin.sym} 620 400 0 1 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MDU l=20u w=40u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 780 400 0 0 {name=l94 lab=vdda}
C {lab_pin.sym} 820 370 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 820 400 0 1 {name=l96 lab=vdda}
T {ring of 40 dummy units round the array, every terminal on vdda} 840 440 0 0 0.2 0.2 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=xl}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=xr}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=u5}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=u4}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=u3}
C {ipin.sym} 0 -300 0 0 {name=p6 lab=u2}
C {ipin.sym} 0 -280 0 0 {name=p7 lab=u1}
C {ipin.sym} 0 -260 0 0 {name=p8 lab=u0}
C {ipin.sym} 0 -240 0 0 {name=p9 lab=ub5}
C {ipin.sym} 0 -220 0 0 {name=p10 lab=ub4}
C {ipin.sym} 0 -200 0 0 {name=p11 lab=ub3}
C {ipin.sym} 0 -180 0 0 {name=p12 lab=ub2}
C {ipin.sym} 0 -160 0 0 {name=p13 lab=ub1}
C {ipin.sym} 0 -140 0 0 {name=p14 lab=ub0}
C {ipin.sym} 0 -120 0 0 {name=p15 lab=half}
C {ipin.sym} 0 -100 0 0 {name=p16 lab=halfb}
C {ipin.sym} 0 -80 0 0 {name=p17 lab=vbdac}
C {iopin.sym} 0 -60 0 0 {name=p18 lab=vdda}
C {iopin.sym} 0 -40 0 0 {name=p19 lab=vssa}
