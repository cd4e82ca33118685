# A corner whose parameters lack vpa
[[corner]]
name    = "tt"
process = "tt"
params  = {vcas = 1.5}
