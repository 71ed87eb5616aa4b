v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=xb}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=in}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vssa}
T {wide for 1.08 V gate drive} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l13 lab=x}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 620 -170 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=x}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=xb}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=vdda}
T {weak so the NMOS wins at ss} 460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 620 -370 0 1 {name=l23 lab=x}
C {lab_pin.sym} 620 -400 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 780 -400 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 820 -370 0 1 {name=l27 lab=out}
C {lab_pin.sym} 820 -400 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=out}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 980 -400 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1020 -370 0 1 {name=l35 lab=outb}
C {lab_pin.sym} 1020 -400 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l37 lab=outb}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1020 -170 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1020 -200 0 1 {name=l40 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l41 lab=x}
C {lab_pin.sym} 1200 -270 0 1 {name=l42 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l43 lab=xb}
C {lab_pin.sym} 1300 -270 0 1 {name=l44 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 -300 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1400 -270 0 1 {name=l46 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=Cw4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l47 lab=outb}
C {lab_pin.sym} 1500 -270 0 1 {name=l48 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1600 -300 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 1 {name=l49 lab=inb}
C {lab_pin.sym} 1600 -270 0 1 {name=l50 lab=vssa}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=in}
C {opin.sym} 0 -380 0 0 {name=p2 lab=out}
C {opin.sym} 0 -360 0 0 {name=p3 lab=outb}
C {iopin.sym} 0 -340 0 0 {name=p4 lab=vdda}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=vddd}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=vssa}
