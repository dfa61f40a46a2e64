* package replaced by a plain connection, so a stand-in cell is seen at the package plane
.subckt package pkg pad
vthrough pkg pad 0
.ends package
