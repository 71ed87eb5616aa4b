* ota as a flat extraction writes it: devices renumbered, split cascodes, booster
* devices under x1_ names, wiring capacitance on the nets
.subckt ota inp inn outp outn xl xr cmfb vbtail vbbn vbbp vrefn vrefp vdda vssa
X0 yl cmfb vdda vdda sg13_hv_pmos w=80u l=1u ng=8
X1 yr cmfb vdda vdda sg13_hv_pmos w=80u l=1u ng=8
X2 outn gpl yl yl sg13_hv_pmos w=40u l=0.5u ng=4
X3 outn gpl yl yl sg13_hv_pmos
+ w=40u l=0.5u ng=4
X4 outp gpr yr yr sg13_hv_pmos w=40u l=0.5u ng=4
X5 outp gpr yr yr sg13_hv_pmos
+ w=40u l=0.5u ng=4
X6 outn gnl xl vssa sg13_hv_nmos w=80u l=1u ng=8
X7 outp gnr xr vssa sg13_hv_nmos w=80u l=1u ng=8
X8 xl inp tail vssa sg13_hv_nmos w=80u l=1u ng=8
X9 xr inn tail vssa sg13_hv_nmos w=80u l=1u ng=8
X10 tail vbtail vssa vssa sg13_hv_nmos w=80u l=2u ng=8
X11 xl vssa xl vssa sg13_hv_nmos w=10u l=1u
X12 x1_tail vbbp vdda vdda sg13_hv_pmos w=4u l=2u
X13 x1_mirror vrefn x1_tail vdda sg13_hv_pmos w=8u l=2u
X14 gnl xl x1_tail vdda sg13_hv_pmos w=8u l=2u
X15 x1_mirror x1_mirror vssa vssa sg13_hv_nmos w=4u l=2u
X16 gnl x1_mirror vssa vssa sg13_hv_nmos w=4u l=2u
X17 x2_tail vbbp vdda vdda sg13_hv_pmos w=4u l=2u
X18 x2_mirror vrefn x2_tail vdda sg13_hv_pmos w=8u l=2u
X19 gnr xr x2_tail vdda sg13_hv_pmos w=8u l=2u
X20 x2_mirror x2_mirror vssa vssa sg13_hv_nmos w=4u l=2u
X21 gnr x2_mirror vssa vssa sg13_hv_nmos w=4u l=2u
X22 x3_mirror x3_mirror vdda vdda sg13_hv_pmos w=2u l=1u
X23 gpl x3_mirror vdda vdda sg13_hv_pmos w=2u l=1u
X24 x3_mirror vrefp x3_tail vssa sg13_hv_nmos w=20u l=2u ng=2
X25 gpl yl x3_tail vssa sg13_hv_nmos w=20u l=2u ng=2
X26 x3_tail vbbn vssa vssa sg13_hv_nmos w=4u l=2u
X27 x4_mirror x4_mirror vdda vdda sg13_hv_pmos w=2u l=1u
X28 gpr x4_mirror vdda vdda sg13_hv_pmos w=2u l=1u
X29 x4_mirror vrefp x4_tail vssa sg13_hv_nmos w=20u l=2u ng=2
X30 gpr yr x4_tail vssa sg13_hv_nmos w=20u l=2u ng=2
X31 x4_tail vbbn vssa vssa sg13_hv_nmos w=4u l=2u
X32 gpl vdda cap_cmim w=10u l=10u
X33 gpr vdda cap_cmim w=10u l=10u
C0 gnl vssa 2.1f
C1 gpl outn 0.3f
C2 gnr vssa 2.1f
C3 gpr outp 0.3f
.ends
