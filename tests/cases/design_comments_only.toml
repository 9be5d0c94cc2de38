# a design file with comments only

# and nothing else
