# Two corners in the limits file's form, with unequal supplies
[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
params  = {vpa = 0.95, vcas = 1.5}

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.32
params  = {vcas = 1.5, vpa = 1.05}
