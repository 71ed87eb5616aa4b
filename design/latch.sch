v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MT l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=xa}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=vssa}
T {about 8 mV rms offset} 260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=xb}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l13 lab=setb}
C {lab_pin.sym} 180 -400 0 0 {name=l14 lab=resetb}
C {lab_pin.sym} 220 -370 0 1 {name=l15 lab=xa}
C {lab_pin.sym} 220 -400 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=resetb}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=setb}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=xb}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 180 -600 0 0 {name=l22 lab=resetb}
C {lab_pin.sym} 220 -570 0 1 {name=l23 lab=setb}
C {lab_pin.sym} 220 -600 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 380 -600 0 0 {name=l26 lab=setb}
C {lab_pin.sym} 420 -570 0 1 {name=l27 lab=resetb}
C {lab_pin.sym} 420 -600 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 580 -600 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 -570 0 1 {name=l31 lab=setb}
C {lab_pin.sym} 620 -600 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 780 -600 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 820 -570 0 1 {name=l35 lab=resetb}
C {lab_pin.sym} 820 -600 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 580 -400 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 620 -370 0 1 {name=l39 lab=xa}
C {lab_pin.sym} 620 -400 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 780 -400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 820 -370 0 1 {name=l43 lab=xb}
C {lab_pin.sym} 820 -400 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -600 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1080 -600 0 0 {name=l46 lab=setb}
C {lab_pin.sym} 1120 -570 0 1 {name=l47 lab=set}
C {lab_pin.sym} 1120 -600 0 1 {name=l48 lab=vdda}
T {equal loads on setb and resetb} 1160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -400 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l49 lab=set}
C {lab_pin.sym} 1080 -400 0 0 {name=l50 lab=setb}
C {lab_pin.sym} 1120 -370 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 1120 -400 0 1 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -600 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1280 -600 0 0 {name=l54 lab=resetb}
C {lab_pin.sym} 1320 -570 0 1 {name=l55 lab=reset}
C {lab_pin.sym} 1320 -600 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -400 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l57 lab=reset}
C {lab_pin.sym} 1280 -400 0 0 {name=l58 lab=resetb}
C {lab_pin.sym} 1320 -370 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 1320 -400 0 1 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -800 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1480 -800 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 1520 -770 0 1 {name=l63 lab=rstbuf}
C {lab_pin.sym} 1520 -800 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -600 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l65 lab=rstbuf}
C {lab_pin.sym} 1480 -600 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1520 -570 0 1 {name=l67 lab=q}
C {lab_pin.sym} 1520 -600 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l69 lab=q}
C {lab_pin.sym} 1480 -400 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 1520 -370 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 1520 -400 0 1 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -400 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l73 lab=q}
C {lab_pin.sym} 1680 -400 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1720 -370 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 1720 -400 0 1 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -800 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -830 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 1880 -800 0 0 {name=l78 lab=set}
C {lab_pin.sym} 1920 -770 0 1 {name=l79 lab=setbuf}
C {lab_pin.sym} 1920 -800 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -600 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=l81 lab=setbuf}
C {lab_pin.sym} 1880 -600 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1920 -570 0 1 {name=l83 lab=qb}
C {lab_pin.sym} 1920 -600 0 1 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -400 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 1880 -400 0 0 {name=l86 lab=set}
C {lab_pin.sym} 1920 -370 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 1920 -400 0 1 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -400 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 2080 -400 0 0 {name=l90 lab=q}
C {lab_pin.sym} 2120 -370 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 2120 -400 0 1 {name=l92 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -600 0 0 {name=M23 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 1 {name=l93 lab=vddd}
C {lab_pin.sym} 2280 -600 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 2320 -570 0 1 {name=l95 lab=dec}
C {lab_pin.sym} 2320 -600 0 1 {name=l96 lab=vddd}
T {wide for 1.08 V supply} 2360 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -400 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 1 {name=l97 lab=dec}
C {lab_pin.sym} 2280 -400 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 2320 -370 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 2320 -400 0 1 {name=l100 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l101 lab=setb}
C {lab_pin.sym} 600 -170 0 1 {name=l102 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 700 -200 0 0 {name=Cw2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l103 lab=resetb}
C {lab_pin.sym} 700 -170 0 1 {name=l104 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 800 -200 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l105 lab=xa}
C {lab_pin.sym} 800 -170 0 1 {name=l106 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l107 lab=xb}
C {lab_pin.sym} 900 -170 0 1 {name=l108 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2500 -400 0 0 {name=Cw5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 -430 0 1 {name=l109 lab=dec}
C {lab_pin.sym} 2500 -370 0 1 {name=l110 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1000 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1030 0 1 {name=l211 lab=rstbuf}
C {lab_pin.sym} 1480 -1000 0 0 {name=l212 lab=reset}
C {lab_pin.sym} 1520 -970 0 1 {name=l213 lab=vssa}
C {lab_pin.sym} 1520 -1000 0 1 {name=l214 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -1000 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -1030 0 1 {name=l215 lab=setbuf}
C {lab_pin.sym} 1880 -1000 0 0 {name=l216 lab=set}
C {lab_pin.sym} 1920 -970 0 1 {name=l217 lab=vssa}
C {lab_pin.sym} 1920 -1000 0 1 {name=l218 lab=vssa}
T {NOR pull-ups run from the buffered complements of reset and set,} 1560 -1090 0 0 0.2 0.2 {}
T {so no node sits between two devices that are both off} 1560 -1065 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -1200 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -1230 0 1 {name=l221 lab=set}
C {lab_pin.sym} 1000 -1170 0 1 {name=l222 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1100 -1200 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -1230 0 1 {name=l223 lab=reset}
C {lab_pin.sym} 1100 -1170 0 1 {name=l224 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 -1200 0 0 {name=Cw8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -1230 0 1 {name=l225 lab=q}
C {lab_pin.sym} 1200 -1170 0 1 {name=l226 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1300 -1200 0 0 {name=Cw9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -1230 0 1 {name=l227 lab=qb}
C {lab_pin.sym} 1300 -1170 0 1 {name=l228 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 -1200 0 0 {name=Cw10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -1230 0 1 {name=l229 lab=setbuf}
C {lab_pin.sym} 1400 -1170 0 1 {name=l230 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 -1200 0 0 {name=Cw11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 -1230 0 1 {name=l231 lab=rstbuf}
C {lab_pin.sym} 1500 -1170 0 1 {name=l232 lab=vssa}
T {estimated wire of the SR pair and its buffers} 1000 -1290 0 0 0.2 0.2 {}
T {rstbuf, setbuf: inverters as M11 to M14, each feeds one SR pull-up source} 1560 -1040 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=clk}
C {opin.sym} 0 -340 0 0 {name=p4 lab=dec}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=vdda}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=vddd}
C {iopin.sym} 0 -280 0 0 {name=p7 lab=vssa}
