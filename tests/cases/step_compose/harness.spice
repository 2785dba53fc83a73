.include inner_core.spice
.subckt case_harness vin vss
xblock vin vss listed_block
.ends case_harness
