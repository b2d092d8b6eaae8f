broken: a resistor to a node that no element defines a value for
vin in 0 1
r1 in out nosuchvalue
.end
