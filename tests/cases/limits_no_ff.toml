# Corner table without its fast corner
[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.70
temp    = 25
params  = {rscale = 1.0, cscale = 1.0, cwire = 0.15e-15}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125
params  = {rscale = 1.2, cscale = 1.2, cwire = 0.15e-15}
