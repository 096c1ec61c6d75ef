kind = "cells"

[[corner]]
name = "odd"
process = "xx"
vdd = 1.20
temp = 25
params = {vddh = 3.30}
