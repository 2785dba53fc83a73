* cells as signoff writes them
.subckt listed_block vin vss
.ends listed_block
.SUBCKT other_block a b
.ends other_block
