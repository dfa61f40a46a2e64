* IMSET and RREF of the stage
* IMSET is ideal, Imod_ma/200 into the pin. RREF is the off-chip resistor at the value that the
* design file gives (rref_ohm, from the bench parameters); its 1% is not varied here.
.param imset_ratio=200

.subckt imset_source vdd imset
iimset vdd imset {imod_ma/imset_ratio*1m}
.ends imset_source

.subckt rref_load rref vss
rref rref vss {rref_ohm}
.ends rref_load
