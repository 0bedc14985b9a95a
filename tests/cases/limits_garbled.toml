# Corner table with a broken entry
[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.70
temp    = 25
params  = {rscale = 1.0, cscale = 1.0}
