* Rg as drawn, through the kit's model at tt, 27 C
.include rg_params.spice
vsense r0 0 1
xrg r0 0 0 rg_copy
.control
op
let rg_ohm = -1/i(vsense)
print rg_ohm
.endc
.end
