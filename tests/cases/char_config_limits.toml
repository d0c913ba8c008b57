kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
hbt     = "typ"
res     = "typ"
cap     = "typ"
vdd     = 2.5
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
hbt     = "wcs"
res     = "wcs"
cap     = "wcs"
vdd     = 2.375
temp    = 125
