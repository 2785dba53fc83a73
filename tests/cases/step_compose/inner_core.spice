.include cells/listed_block.spice
.subckt case_core vin vss
.ends case_core
