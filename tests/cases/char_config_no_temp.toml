[[corner]]
name    = "tt"
process = "tt"
hbt     = "typ"
res     = "typ"
cap     = "typ"
vdd     = 2.5
