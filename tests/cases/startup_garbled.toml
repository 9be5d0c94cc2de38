[design
k = 8
