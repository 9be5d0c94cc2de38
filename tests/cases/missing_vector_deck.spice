* a clean circuit whose control block asks for a vector that does not exist
v1 a 0 dc 1
r1 a 0 1k
.control
op
print v(nosuchnode)
.endc
.end
