kind = "cells"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.20
temp = 25
params = {vddh = 3.30, vddio = 3.3}
