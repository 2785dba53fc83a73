.include gotsag_pass_unit.spice
.include gotsag_pass_fine.spice

.subckt gotsag_pass_array vin vss vout rail
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29 d30 d31 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17
+ c18 c19 c20 c21 c22 c23 f0 f1 f2 f3 f4 f5 f6 f7

* dump units
XD0 vin vss vout rail d0 gotsag_pass_unit
XD1 vin vss vout rail d1 gotsag_pass_unit
XD2 vin vss vout rail d2 gotsag_pass_unit
XD3 vin vss vout rail d3 gotsag_pass_unit
XD4 vin vss vout rail d4 gotsag_pass_unit
XD5 vin vss vout rail d5 gotsag_pass_unit
XD6 vin vss vout rail d6 gotsag_pass_unit
XD7 vin vss vout rail d7 gotsag_pass_unit
XD8 vin vss vout rail d8 gotsag_pass_unit
XD9 vin vss vout rail d9 gotsag_pass_unit
XD10 vin vss vout rail d10 gotsag_pass_unit
XD11 vin vss vout rail d11 gotsag_pass_unit
XD12 vin vss vout rail d12 gotsag_pass_unit
XD13 vin vss vout rail d13 gotsag_pass_unit
XD14 vin vss vout rail d14 gotsag_pass_unit
XD15 vin vss vout rail d15 gotsag_pass_unit
XD16 vin vss vout rail d16 gotsag_pass_unit
XD17 vin vss vout rail d17 gotsag_pass_unit
XD18 vin vss vout rail d18 gotsag_pass_unit
XD19 vin vss vout rail d19 gotsag_pass_unit
XD20 vin vss vout rail d20 gotsag_pass_unit
XD21 vin vss vout rail d21 gotsag_pass_unit
XD22 vin vss vout rail d22 gotsag_pass_unit
XD23 vin vss vout rail d23 gotsag_pass_unit
XD24 vin vss vout rail d24 gotsag_pass_unit
XD25 vin vss vout rail d25 gotsag_pass_unit
XD26 vin vss vout rail d26 gotsag_pass_unit
XD27 vin vss vout rail d27 gotsag_pass_unit
XD28 vin vss vout rail d28 gotsag_pass_unit
XD29 vin vss vout rail d29 gotsag_pass_unit
XD30 vin vss vout rail d30 gotsag_pass_unit
XD31 vin vss vout rail d31 gotsag_pass_unit

* main coarse units
XC0 vin vss vout rail c0 gotsag_pass_unit
XC1 vin vss vout rail c1 gotsag_pass_unit
XC2 vin vss vout rail c2 gotsag_pass_unit
XC3 vin vss vout rail c3 gotsag_pass_unit
XC4 vin vss vout rail c4 gotsag_pass_unit
XC5 vin vss vout rail c5 gotsag_pass_unit
XC6 vin vss vout rail c6 gotsag_pass_unit
XC7 vin vss vout rail c7 gotsag_pass_unit
XC8 vin vss vout rail c8 gotsag_pass_unit
XC9 vin vss vout rail c9 gotsag_pass_unit
XC10 vin vss vout rail c10 gotsag_pass_unit
XC11 vin vss vout rail c11 gotsag_pass_unit
XC12 vin vss vout rail c12 gotsag_pass_unit
XC13 vin vss vout rail c13 gotsag_pass_unit
XC14 vin vss vout rail c14 gotsag_pass_unit
XC15 vin vss vout rail c15 gotsag_pass_unit
XC16 vin vss vout rail c16 gotsag_pass_unit
XC17 vin vss vout rail c17 gotsag_pass_unit
XC18 vin vss vout rail c18 gotsag_pass_unit
XC19 vin vss vout rail c19 gotsag_pass_unit
XC20 vin vss vout rail c20 gotsag_pass_unit
XC21 vin vss vout rail c21 gotsag_pass_unit
XC22 vin vss vout rail c22 gotsag_pass_unit
XC23 vin vss vout rail c23 gotsag_pass_unit

* main fine units
XF0 vin vss vout rail f0 gotsag_pass_fine
XF1 vin vss vout rail f1 gotsag_pass_fine
XF2 vin vss vout rail f2 gotsag_pass_fine
XF3 vin vss vout rail f3 gotsag_pass_fine
XF4 vin vss vout rail f4 gotsag_pass_fine
XF5 vin vss vout rail f5 gotsag_pass_fine
XF6 vin vss vout rail f6 gotsag_pass_fine
XF7 vin vss vout rail f7 gotsag_pass_fine
.ends gotsag_pass_array
