* garbled deck: a resistor without its value and a device of an unknown model
v1 a 0 dc 1
r1 a 0
xm1 a a 0 0 nokit_fet l=1 w=1
.control
op
print v(a)
.endc
.end
