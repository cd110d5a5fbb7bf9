kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test input of crossings/table.py"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"

[[bench]]
name = "block_bias"
deck = "benches/block_bias.sp"

[[bench]]
name = "block_buffer"
deck = "benches/block_buffer.sp"
