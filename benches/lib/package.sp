* bond wire and pin capacitance between the package plane and a die pad
.subckt package pkg pad
lbond pkg pad 0.5n
cpin pad 0 0.2p
.ends package
