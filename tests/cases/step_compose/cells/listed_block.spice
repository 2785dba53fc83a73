.subckt listed_block vin vss
.ends listed_block
