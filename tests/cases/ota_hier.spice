* ota as the schematic netlists it: the boosters are instances of their own cells
.subckt ota inp inn outp outn xl xr cmfb vbtail vbbn vbbp vrefn vrefp vdda vssa
XM7 yl cmfb vdda vdda sg13_hv_pmos w=80u l=1u ng=8 m=1
XM8 yr cmfb vdda vdda sg13_hv_pmos w=80u l=1u ng=8 m=1
XM5 outn gpl yl yl sg13_hv_pmos w=80u l=0.5u ng=8 m=1
XM6 outp gpr yr yr sg13_hv_pmos w=80u l=0.5u ng=8 m=1
XM3 outn gnl xl vssa sg13_hv_nmos w=80u l=1u ng=8 m=1
XM4 outp gnr xr vssa sg13_hv_nmos w=80u l=1u ng=8 m=1
XM1 xl inp tail vssa sg13_hv_nmos w=80u l=1u ng=8 m=1
XM2 xr inn tail vssa sg13_hv_nmos w=80u l=1u ng=8 m=1
XM0 tail vbtail vssa vssa sg13_hv_nmos w=80u l=2u ng=8 m=1
x1 xl vrefn gnl vbbp vdda vssa boost_n
x2 xr vrefn gnr vbbp vdda vssa boost_n
x3 yl vrefp gpl vbbn vdda vssa boost_p
x4 yr vrefp gpr vbbn vdda vssa boost_p
XC1 gpl vdda cap_cmim w=10u l=10u m=1
XC2 gpr vdda cap_cmim w=10u l=10u m=1
.ends

.subckt boost_n in ref out vb vdda vssa
XMT tail vb vdda vdda sg13_hv_pmos w=4u l=2u ng=1 m=1
XM1 mirror ref tail vdda sg13_hv_pmos w=8u l=2u ng=1 m=1
XM2 out in tail vdda sg13_hv_pmos w=8u l=2u ng=1 m=1
XM3 mirror mirror vssa vssa sg13_hv_nmos w=4u l=2u ng=1 m=1
XM4 out mirror vssa vssa sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends
