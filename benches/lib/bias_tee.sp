* laser DC through an ideal bias tee, with the RF port AC-coupled at the package plane
* The laser's DC is its supply less the forward voltage (3.3 V - 1.2 V) behind the
* 5 ohm laser and 20 ohm damping resistor.
.subckt bias_tee pkg rf
vlaser supply 0 2.1
rlaser supply feed 25
lfeed feed pkg 1m
cblock pkg rf 1u
.ends bias_tee
