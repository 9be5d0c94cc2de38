# a table design cut off inside its grid
[grid]
vgs = { start = 0.0, stop = 1.2
