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
T {Cu = 250 fF, top plates on inp and inn, bottom plates on the driven nets} 200 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=pix}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=ref}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=inp}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=inn}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=outp}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=outn}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=vssa}
