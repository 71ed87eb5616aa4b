v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 120 -170 0 1 {name=l2 lab=mirror}
C {lab_pin.sym} 80 -200 0 0 {name=l3 lab=mirror}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 420 -170 0 1 {name=l6 lab=out}
C {lab_pin.sym} 380 -200 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=vdda}
T {short mirror keeps its pole far above the loop crossover} 440 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 120 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 80 0 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=in}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vssa}
T {weak inversion, sets the output floor} 440 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 200 0 0 {name=MT l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 270 230 0 1 {name=l18 lab=vssa}
C {lab_pin.sym} 230 200 0 0 {name=l19 lab=vb}
C {lab_pin.sym} 270 200 0 1 {name=l20 lab=vssa}
T {4 uA, 0.4 of the 10u/2u bias diode} 290 230 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=ref}
C {opin.sym} -200 -160 0 0 {name=p3 lab=out}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=vb}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 0 0 0 {name=MD1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 670 30 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 630 0 0 0 {name=l32 lab=vssa}
C {lab_pin.sym} 670 0 0 1 {name=l33 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 0 0 0 {name=MD2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l34 lab=mirror}
C {lab_pin.sym} 770 30 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 730 0 0 0 {name=l36 lab=vssa}
C {lab_pin.sym} 770 0 0 1 {name=l37 lab=vssa}
T {end dummies of the pair strip, as drawn: gate and outer side on vssa, inner side on mirror} 640 -60 0 0 0.2 0.2 {}
