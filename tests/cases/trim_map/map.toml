include = "signoff/mongmrc.toml"

[[corner]]
name = "tt_m5c"
process = "tt"
vdd = 1.8
temp = -5

[[corner]]
name = "tt_25c"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "tt_27c"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_40c"
process = "tt"
vdd = 1.8
temp = 40

[[corner]]
name = "tt_85c"
process = "tt"
vdd = 1.8
temp = 85

[[corner]]
name = "ss_25c"
process = "ss"
vdd = 1.62
temp = 25
res = "high"
cap = "high"

[[corner]]
name = "ss_27c"
process = "ss"
vdd = 1.62
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ss_40c"
process = "ss"
vdd = 1.62
temp = 40
res = "high"
cap = "high"

[[bench]]
name = "trim"
command = "tclsh benches/trim.tcl"
