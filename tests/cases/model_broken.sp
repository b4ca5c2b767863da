* broken: an instance of a subcircuit that does not exist
V1 a 0 1
R1 a b 1k
X1 b 0 nosuch_cell
.control
op
print v(b)
.endc
.end
