.include gotsag_pass_unit.spice
.include gotsag_pass_fine.spice

.subckt gotsag_pass_array vin vss vout
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29 d30 d31 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17
+ c18 c19 c20 c21 c22 c23 f0 f1 f2 f3 f4 f5 f6 f7

* dump units
XD0 vin vss vout d0 gotsag_pass_unit
XD1 vin vss vout d1 gotsag_pass_unit
XD2 vin vss vout d2 gotsag_pass_unit
XD3 vin vss vout d3 gotsag_pass_unit
XD4 vin vss vout d4 gotsag_pass_unit
XD5 vin vss vout d5 gotsag_pass_unit
XD6 vin vss vout d6 gotsag_pass_unit
XD7 vin vss vout d7 gotsag_pass_unit
XD8 vin vss vout d8 gotsag_pass_unit
XD9 vin vss vout d9 gotsag_pass_unit
XD10 vin vss vout d10 gotsag_pass_unit
XD11 vin vss vout d11 gotsag_pass_unit
XD12 vin vss vout d12 gotsag_pass_unit
XD13 vin vss vout d13 gotsag_pass_unit
XD14 vin vss vout d14 gotsag_pass_unit
XD15 vin vss vout d15 gotsag_pass_unit
XD16 vin vss vout d16 gotsag_pass_unit
XD17 vin vss vout d17 gotsag_pass_unit
XD18 vin vss vout d18 gotsag_pass_unit
XD19 vin vss vout d19 gotsag_pass_unit
XD20 vin vss vout d20 gotsag_pass_unit
XD21 vin vss vout d21 gotsag_pass_unit
XD22 vin vss vout d22 gotsag_pass_unit
XD23 vin vss vout d23 gotsag_pass_unit
XD24 vin vss vout d24 gotsag_pass_unit
XD25 vin vss vout d25 gotsag_pass_unit
XD26 vin vss vout d26 gotsag_pass_unit
XD27 vin vss vout d27 gotsag_pass_unit
XD28 vin vss vout d28 gotsag_pass_unit
XD29 vin vss vout d29 gotsag_pass_unit
XD30 vin vss vout d30 gotsag_pass_unit
XD31 vin vss vout d31 gotsag_pass_unit

* main coarse units
XC0 vin vss vout c0 gotsag_pass_unit
XC1 vin vss vout c1 gotsag_pass_unit
XC2 vin vss vout c2 gotsag_pass_unit
XC3 vin vss vout c3 gotsag_pass_unit
XC4 vin vss vout c4 gotsag_pass_unit
XC5 vin vss vout c5 gotsag_pass_unit
XC6 vin vss vout c6 gotsag_pass_unit
XC7 vin vss vout c7 gotsag_pass_unit
XC8 vin vss vout c8 gotsag_pass_unit
XC9 vin vss vout c9 gotsag_pass_unit
XC10 vin vss vout c10 gotsag_pass_unit
XC11 vin vss vout c11 gotsag_pass_unit
XC12 vin vss vout c12 gotsag_pass_unit
XC13 vin vss vout c13 gotsag_pass_unit
XC14 vin vss vout c14 gotsag_pass_unit
XC15 vin vss vout c15 gotsag_pass_unit
XC16 vin vss vout c16 gotsag_pass_unit
XC17 vin vss vout c17 gotsag_pass_unit
XC18 vin vss vout c18 gotsag_pass_unit
XC19 vin vss vout c19 gotsag_pass_unit
XC20 vin vss vout c20 gotsag_pass_unit
XC21 vin vss vout c21 gotsag_pass_unit
XC22 vin vss vout c22 gotsag_pass_unit
XC23 vin vss vout c23 gotsag_pass_unit

* main fine units
XF0 vin vss vout f0 gotsag_pass_fine
XF1 vin vss vout f1 gotsag_pass_fine
XF2 vin vss vout f2 gotsag_pass_fine
XF3 vin vss vout f3 gotsag_pass_fine
XF4 vin vss vout f4 gotsag_pass_fine
XF5 vin vss vout f5 gotsag_pass_fine
XF6 vin vss vout f6 gotsag_pass_fine
XF7 vin vss vout f7 gotsag_pass_fine
.ends gotsag_pass_array
