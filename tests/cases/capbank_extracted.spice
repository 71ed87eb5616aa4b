* capbank as an extraction would write it: kit capacitors, wire couplings with scale
* suffixes, continuation lines, inline comments and a floating dummy plate
.subckt capbank pix ref inp inn outp outn
+ vssa
X0 inp pix cap_cmim l=12.85u w=12.85u
X1 inp pix cap_cmim l=12.85u w=12.85u
X2 inp pix cap_cmim l=12.85u
+ w=12.85u
X3 inp pix cap_cmim l=12.85u w=12.85u
X4 inp outn cap_cmim l=12.85u w=12.85u
X5 inn ref cap_cmim l=12.85u w=12.85u m=4
X6 inn outp cap_cmim l=12.85u w=12.85u
C0 inp ref 0.5f
C1 inp outp 125a ; the coupling that finding 9 names
C2 inp vssa 3.2fF
C3 inn vssa 3.0e-15
C4 inn pix 0.2f $ a cross coupling of the other side
C5 inp inn 0.04f
C6 pix vssa 1.5p
C7 xdummy.n1/top inp 2f
C8 xdummy.n1/top vssa 2f
.ends capbank
