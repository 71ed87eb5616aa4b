v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNG1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=gate}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=runb}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNRI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=runb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=run}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPG1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPG2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=run}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNGI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=gateb}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPGI l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=gateb}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNR1A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=set1}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 1420 30 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNR1B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l29 lab=set1}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=ph2}
C {lab_pin.sym} 1620 30 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1620 0 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPRI l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l33 lab=runb}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=run}
C {lab_pin.sym} 1820 -30 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPR1B l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l37 lab=set1}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 2020 -30 0 1 {name=l39 lab=ph2b}
C {lab_pin.sym} 2020 0 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNR2A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l41 lab=set2}
C {lab_pin.sym} 180 200 0 0 {name=l42 lab=gateb}
C {lab_pin.sym} 220 230 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 220 200 0 1 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNR2B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l45 lab=set2}
C {lab_pin.sym} 380 200 0 0 {name=l46 lab=ph1}
C {lab_pin.sym} 420 230 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 420 200 0 1 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPR2B l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l53 lab=set2}
C {lab_pin.sym} 780 200 0 0 {name=l54 lab=gateb}
C {lab_pin.sym} 820 170 0 1 {name=l55 lab=ph1b}
C {lab_pin.sym} 820 200 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MND10 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l57 lab=slow1}
C {lab_pin.sym} 980 200 0 0 {name=l58 lab=set1}
C {lab_pin.sym} 1020 230 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 1020 200 0 1 {name=l60 lab=vssa}
T {weak long stages set the gap} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPD10 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l61 lab=slow1}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=set1}
C {lab_pin.sym} 1220 170 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1220 200 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MND11 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l65 lab=del1}
C {lab_pin.sym} 1380 200 0 0 {name=l66 lab=slow1}
C {lab_pin.sym} 1420 230 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 1420 200 0 1 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MPD11 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l69 lab=del1}
C {lab_pin.sym} 1580 200 0 0 {name=l70 lab=slow1}
C {lab_pin.sym} 1620 170 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 1620 200 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MND12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l73 lab=ph1b}
C {lab_pin.sym} 1780 200 0 0 {name=l74 lab=del1}
C {lab_pin.sym} 1820 230 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 1820 200 0 1 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPD12 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l77 lab=ph1b}
C {lab_pin.sym} 1980 200 0 0 {name=l78 lab=del1}
C {lab_pin.sym} 2020 170 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 2020 200 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MND13 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l81 lab=ph1}
C {lab_pin.sym} 180 400 0 0 {name=l82 lab=ph1b}
C {lab_pin.sym} 220 430 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 220 400 0 1 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPD13 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l85 lab=ph1}
C {lab_pin.sym} 380 400 0 0 {name=l86 lab=ph1b}
C {lab_pin.sym} 420 370 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 420 400 0 1 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MND20 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l89 lab=slow2}
C {lab_pin.sym} 580 400 0 0 {name=l90 lab=set2}
C {lab_pin.sym} 620 430 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 620 400 0 1 {name=l92 lab=vssa}
T {weak long stages set the gap} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPD20 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l93 lab=slow2}
C {lab_pin.sym} 780 400 0 0 {name=l94 lab=set2}
C {lab_pin.sym} 820 370 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 820 400 0 1 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MND21 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l97 lab=del2}
C {lab_pin.sym} 980 400 0 0 {name=l98 lab=slow2}
C {lab_pin.sym} 1020 430 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 1020 400 0 1 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPD21 l=3u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l101 lab=del2}
C {lab_pin.sym} 1180 400 0 0 {name=l102 lab=slow2}
C {lab_pin.sym} 1220 370 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 1220 400 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MND22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l105 lab=ph2b}
C {lab_pin.sym} 1380 400 0 0 {name=l106 lab=del2}
C {lab_pin.sym} 1420 430 0 1 {name=l107 lab=vssa}
C {lab_pin.sym} 1420 400 0 1 {name=l108 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MPD22 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l109 lab=ph2b}
C {lab_pin.sym} 1580 400 0 0 {name=l110 lab=del2}
C {lab_pin.sym} 1620 370 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 1620 400 0 1 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MND23 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l113 lab=ph2}
C {lab_pin.sym} 1780 400 0 0 {name=l114 lab=ph2b}
C {lab_pin.sym} 1820 430 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 1820 400 0 1 {name=l116 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MPD23 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l117 lab=ph2}
C {lab_pin.sym} 1980 400 0 0 {name=l118 lab=ph2b}
C {lab_pin.sym} 2020 370 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 2020 400 0 1 {name=l120 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l121 lab=ph1}
C {lab_pin.sym} 200 630 0 1 {name=l122 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l123 lab=ph1b}
C {lab_pin.sym} 400 630 0 1 {name=l124 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l125 lab=ph2}
C {lab_pin.sym} 600 630 0 1 {name=l126 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l127 lab=ph2b}
C {lab_pin.sym} 800 630 0 1 {name=l128 lab=vssa}
T {NOR pull-ups run from the other phase's inverter, and the NAND pull-down from runb,} 1400 -120 0 0 0.2 0.2 {}
T {so no node sits between two devices that are both off} 1400 -95 0 0 0.2 0.2 {}
T {estimated wire of the drawn cell} 200 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l129 lab=gate}
C {lab_pin.sym} 200 830 0 1 {name=l130 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l131 lab=gateb}
C {lab_pin.sym} 400 830 0 1 {name=l132 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l133 lab=runb}
C {lab_pin.sym} 600 830 0 1 {name=l134 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=Cw8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l135 lab=set1}
C {lab_pin.sym} 800 830 0 1 {name=l136 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=Cw9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l137 lab=set2}
C {lab_pin.sym} 1000 830 0 1 {name=l138 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=Cw10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l139 lab=slow1}
C {lab_pin.sym} 1200 830 0 1 {name=l140 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 800 0 0 {name=Cw11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 770 0 1 {name=l141 lab=slow2}
C {lab_pin.sym} 1400 830 0 1 {name=l142 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=Cw12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l143 lab=del1}
C {lab_pin.sym} 1600 830 0 1 {name=l144 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=Cw13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l145 lab=del2}
C {lab_pin.sym} 1800 830 0 1 {name=l146 lab=vssa}
T {runb: near-minimum inverter, it only feeds MNG1's source and changes with the mode} 440 40 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 -380 0 0 {name=p2 lab=run}
C {opin.sym} 0 -360 0 0 {name=p3 lab=ph1}
C {opin.sym} 0 -340 0 0 {name=p4 lab=ph1b}
C {opin.sym} 0 -320 0 0 {name=p5 lab=ph2}
C {opin.sym} 0 -300 0 0 {name=p6 lab=ph2b}
C {iopin.sym} 0 -280 0 0 {name=p7 lab=vdda}
C {iopin.sym} 0 -260 0 0 {name=p8 lab=vssa}
