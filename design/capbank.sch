v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CSp1 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=pix}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CSp2 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=pix}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CSp3 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=pix}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=CSp4 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 680 30 0 1 {name=l8 lab=pix}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CFp model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l9 lab=inp}
C {lab_pin.sym} 840 30 0 1 {name=l10 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CSn1 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l11 lab=inn}
C {lab_pin.sym} 200 230 0 1 {name=l12 lab=ref}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=CSn2 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l13 lab=inn}
C {lab_pin.sym} 360 230 0 1 {name=l14 lab=ref}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CSn3 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 520 230 0 1 {name=l16 lab=ref}
C {sg13g2_pr/cap_cmim.sym} 680 200 0 0 {name=CSn4 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 680 230 0 1 {name=l18 lab=ref}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=CFn model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 840 230 0 1 {name=l20 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CD1 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l21 lab=vssa}
C {lab_pin.sym} 200 430 0 1 {name=l22 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=CD2 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 360 430 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CD3 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 520 430 0 1 {name=l26 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 680 400 0 0 {name=CD4 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 370 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 680 430 0 1 {name=l28 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=CD5 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l29 lab=vssa}
C {lab_pin.sym} 840 430 0 1 {name=l30 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CD6 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1000 430 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1160 400 0 0 {name=CD7 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 370 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} 1160 430 0 1 {name=l34 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1320 400 0 0 {name=CD8 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 1320 430 0 1 {name=l36 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1480 400 0 0 {name=CD9 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l37 lab=vssa}
C {lab_pin.sym} 1480 430 0 1 {name=l38 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CD10 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 200 630 0 1 {name=l40 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 360 600 0 0 {name=CD11 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 570 0 1 {name=l41 lab=vssa}
C {lab_pin.sym} 360 630 0 1 {name=l42 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 520 600 0 0 {name=CD12 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 520 630 0 1 {name=l44 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 680 600 0 0 {name=CD13 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 570 0 1 {name=l45 lab=vssa}
C {lab_pin.sym} 680 630 0 1 {name=l46 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=CD14 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 840 630 0 1 {name=l48 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CD15 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l49 lab=vssa}
C {lab_pin.sym} 1000 630 0 1 {name=l50 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1160 600 0 0 {name=CD16 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 570 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 1160 630 0 1 {name=l52 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1320 600 0 0 {name=CD17 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l53 lab=vssa}
C {lab_pin.sym} 1320 630 0 1 {name=l54 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1480 600 0 0 {name=CD18 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 1480 630 0 1 {name=l56 lab=vssa}
T {Cu = 250 fF, 12.85 um square: Cs = 4 Cu and Cf = Cu of like units set the gain of 4, and 1.25 pF per input keeps kT/C within the noise budget. Top plates on inp and inn, bottom plates on the driven nets} 200 -120 0 0 0.3 0.3 {}
T {dummy ring as drawn, both plates on vssa, units of the same size so that every active unit has like neighbours} 200 330 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=pix}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=ref}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=inp}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=inn}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=outp}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=outn}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=vssa}
