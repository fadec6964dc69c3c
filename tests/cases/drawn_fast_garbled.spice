* drawn_fast_garbled.spice: drawn_fast_good.spice with the w of X10 unreadable (6.6.9u)

.subckt gm_unit_fast inp inn outp outn vtune vbp vbn vbcas vdd vss
X0 xp inp vss vss sg13_hv_nmos w=5.54u l=12.31u
X1 n1 vbn vss vss sg13_hv_nmos w=1u l=10u
X2 outp n2 xp vss sg13_hv_nmos w=8u l=1u
X3 n2 n3 vdd vdd sg13_hv_pmos w=2u l=4u
X4 n3 vbcas n4 vss sg13_hv_nmos w=2u l=1u
X5 vss vss vss vss sg13_hv_nmos w=5.54u l=12.31u
X6 n5 vbcas n6 vss sg13_hv_nmos w=2u l=1u
X7 n2 vss cap_cmim l=6u w=6u
X8 n7 n7 vdd vdd sg13_hv_pmos w=2u l=4u
X9 n5 vbn vss vss sg13_hv_nmos w=1u l=10u
X10 n8 xn n5 vdd sg13_hv_pmos w=6.6.9u l=4u
X11 n1 vbcas n7 vss sg13_hv_nmos w=2u l=1u
X12 vss vss vss vss sg13_hv_nmos w=5.54u l=12.31u
X13 n8 vbp vdd vdd sg13_hv_pmos w=2u l=4u
X14 n4 vbn vss vss sg13_hv_nmos w=1u l=10u
X15 n9 vbn vss vss sg13_hv_nmos w=1u l=10u
X16 xn inn vss vss sg13_hv_nmos w=5.54u l=12.31u
X17 n6 n7 vdd vdd sg13_hv_pmos w=2u l=4u
X18 xp inp vss vss sg13_hv_nmos w=5.54u l=12.31u
X19 n6 vss cap_cmim l=6u w=6u
X20 n3 n3 vdd vdd sg13_hv_pmos w=2u l=4u
X21 xn inn vss vss sg13_hv_nmos w=5.54u l=12.31u
X22 xn n6 outn vss sg13_hv_nmos w=8u l=1u
X23 n8 vtune n1 vdd sg13_hv_pmos w=6.69u l=4u
X24 n4 vtune n10 vdd sg13_hv_pmos w=6.69u l=4u
X25 n9 xp n10 vdd sg13_hv_pmos w=6.69u l=4u
X26 n2 vbcas n9 vss sg13_hv_nmos w=2u l=1u
X27 n10 vbp vdd vdd sg13_hv_pmos w=2u l=4u
.ends

