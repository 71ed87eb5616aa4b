v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LOADS} 100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=M7 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 220 -570 0 1 {name=l2 lab=yl}
C {lab_pin.sym} 180 -600 0 0 {name=l3 lab=cmfb}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=M8 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 620 -570 0 1 {name=l6 lab=yr}
C {lab_pin.sym} 580 -600 0 0 {name=l7 lab=cmfb}
C {lab_pin.sym} 620 -600 0 1 {name=l8 lab=vdda}
T {0.35 V across M7 and M8} 640 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M5 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l9 lab=yl}
C {lab_pin.sym} 220 -370 0 1 {name=l10 lab=outn}
C {lab_pin.sym} 180 -400 0 0 {name=l11 lab=gpl}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=yl}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M6 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=yr}
C {lab_pin.sym} 620 -370 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 580 -400 0 0 {name=l15 lab=gpr}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=yr}
T {own n-well on the source, lower Vsg for the boost_p floor} 640 -430 0 0 0.2 0.2 {}
T {CASCODES} 100 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M3 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 220 -170 0 1 {name=l18 lab=xl}
C {lab_pin.sym} 180 -200 0 0 {name=l19 lab=gnl}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M4 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 620 -170 0 1 {name=l22 lab=xr}
C {lab_pin.sym} 580 -200 0 0 {name=l23 lab=gnr}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=vssa}
T {wide, near weak inversion for a low gn} 640 -230 0 0 0.2 0.2 {}
T {INPUT PAIR} 100 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {80 um2 against flicker, gm1 0.6 mS at 40 uA} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l25 lab=xl}
C {lab_pin.sym} 220 30 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 220 0 0 1 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=xr}
C {lab_pin.sym} 620 30 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M0 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 420 230 0 1 {name=l34 lab=vssa}
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=vbtail}
C {lab_pin.sym} 420 200 0 1 {name=l36 lab=vssa}
T {80 uA, 8 times the 10u/2u bias diode} 440 230 0 0 0.2 0.2 {}
T {BOOSTERS} 1000 -720 0 0 0.2 0.2 {}
C {boost_n.sym} 1100 -600 0 0 {name=x1}
C {lab_pin.sym} 1040 -620 0 0 {name=l37 lab=xl}
C {lab_pin.sym} 1040 -600 0 0 {name=l38 lab=vrefn}
C {lab_pin.sym} 1160 -620 0 1 {name=l39 lab=gnl}
C {lab_pin.sym} 1040 -580 0 0 {name=l40 lab=vbbp}
C {lab_pin.sym} 1160 -600 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1160 -580 0 1 {name=l42 lab=vssa}
C {boost_n.sym} 1100 -400 0 0 {name=x2}
C {lab_pin.sym} 1040 -420 0 0 {name=l43 lab=xr}
C {lab_pin.sym} 1040 -400 0 0 {name=l44 lab=vrefn}
C {lab_pin.sym} 1160 -420 0 1 {name=l45 lab=gnr}
C {lab_pin.sym} 1040 -380 0 0 {name=l46 lab=vbbp}
C {lab_pin.sym} 1160 -400 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 1160 -380 0 1 {name=l48 lab=vssa}
C {boost_p.sym} 1100 -200 0 0 {name=x3}
C {lab_pin.sym} 1040 -220 0 0 {name=l49 lab=yl}
C {lab_pin.sym} 1040 -200 0 0 {name=l50 lab=vrefp}
C {lab_pin.sym} 1160 -220 0 1 {name=l51 lab=gpl}
C {lab_pin.sym} 1040 -180 0 0 {name=l52 lab=vbbn}
C {lab_pin.sym} 1160 -200 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1160 -180 0 1 {name=l54 lab=vssa}
C {boost_p.sym} 1100 0 0 0 {name=x4}
C {lab_pin.sym} 1040 -20 0 0 {name=l55 lab=yr}
C {lab_pin.sym} 1040 0 0 0 {name=l56 lab=vrefp}
C {lab_pin.sym} 1160 -20 0 1 {name=l57 lab=gpr}
C {lab_pin.sym} 1040 20 0 0 {name=l58 lab=vbbn}
C {lab_pin.sym} 1160 0 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 1160 20 0 1 {name=l60 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=l61 lab=gpl}
C {lab_pin.sym} 1400 -170 0 1 {name=l62 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l63 lab=gpr}
C {lab_pin.sym} 1500 -170 0 1 {name=l64 lab=vdda}
T {150 fF sets the boost_p crossover near 35 MHz} 1380 -280 0 0 0.2 0.2 {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -580 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -560 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -540 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -520 0 0 {name=p5 lab=xl}
C {iopin.sym} -200 -500 0 0 {name=p6 lab=xr}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=cmfb}
C {ipin.sym} -200 -460 0 0 {name=p8 lab=vbtail}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=vbbn}
C {ipin.sym} -200 -420 0 0 {name=p10 lab=vbbp}
C {ipin.sym} -200 -400 0 0 {name=p11 lab=vrefn}
C {ipin.sym} -200 -380 0 0 {name=p12 lab=vrefp}
C {iopin.sym} -200 -360 0 0 {name=p13 lab=vdda}
C {iopin.sym} -200 -340 0 0 {name=p14 lab=vssa}
T {DUMMIES, AS DRAWN} 1400 20 0 0 0.2 0.2 {}
T {end fingers of the pair and cascode rows: gate and outer side on vssa, inner side shares xl or xr} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=MD1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l100 lab=xl}
C {lab_pin.sym} 1420 180 0 1 {name=l101 lab=vssa}
C {lab_pin.sym} 1380 150 0 0 {name=l102 lab=vssa}
C {lab_pin.sym} 1420 150 0 1 {name=l103 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MD2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l104 lab=xl}
C {lab_pin.sym} 1520 180 0 1 {name=l105 lab=vssa}
C {lab_pin.sym} 1480 150 0 0 {name=l106 lab=vssa}
C {lab_pin.sym} 1520 150 0 1 {name=l107 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 150 0 0 {name=MD3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l108 lab=xr}
C {lab_pin.sym} 1620 180 0 1 {name=l109 lab=vssa}
C {lab_pin.sym} 1580 150 0 0 {name=l110 lab=vssa}
C {lab_pin.sym} 1620 150 0 1 {name=l111 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 150 0 0 {name=MD4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l112 lab=xr}
C {lab_pin.sym} 1720 180 0 1 {name=l113 lab=vssa}
C {lab_pin.sym} 1680 150 0 0 {name=l114 lab=vssa}
C {lab_pin.sym} 1720 150 0 1 {name=l115 lab=vssa}
T {pair rows P1 and P2, 10/1 um like the pair fingers} 1800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MD5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l116 lab=xl}
C {lab_pin.sym} 1420 330 0 1 {name=l117 lab=vssa}
C {lab_pin.sym} 1380 300 0 0 {name=l118 lab=vssa}
C {lab_pin.sym} 1420 300 0 1 {name=l119 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MD6 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l120 lab=xr}
C {lab_pin.sym} 1520 330 0 1 {name=l121 lab=vssa}
C {lab_pin.sym} 1480 300 0 0 {name=l122 lab=vssa}
C {lab_pin.sym} 1520 300 0 1 {name=l123 lab=vssa}
T {cascode row, 10/1 um like the cascode fingers} 1600 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 450 0 0 {name=MD7 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l124 lab=vdda}
C {lab_pin.sym} 1420 480 0 1 {name=l125 lab=yl}
C {lab_pin.sym} 1380 450 0 0 {name=l126 lab=vdda}
C {lab_pin.sym} 1420 450 0 1 {name=l127 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 450 0 0 {name=MD8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=l128 lab=vdda}
C {lab_pin.sym} 1520 480 0 1 {name=l129 lab=yl}
C {lab_pin.sym} 1480 450 0 0 {name=l130 lab=vdda}
C {lab_pin.sym} 1520 450 0 1 {name=l131 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 450 0 0 {name=MD9 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 1 {name=l132 lab=vdda}
C {lab_pin.sym} 1620 480 0 1 {name=l133 lab=yr}
C {lab_pin.sym} 1580 450 0 0 {name=l134 lab=vdda}
C {lab_pin.sym} 1620 450 0 1 {name=l135 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 450 0 0 {name=MD10 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 1 {name=l136 lab=vdda}
C {lab_pin.sym} 1720 480 0 1 {name=l137 lab=yr}
C {lab_pin.sym} 1680 450 0 0 {name=l138 lab=vdda}
C {lab_pin.sym} 1720 450 0 1 {name=l139 lab=vdda}
T {load rows L1 and L2: gate and outer side on vdda, inner side shares yl or yr} 1800 420 0 0 0.2 0.2 {}
