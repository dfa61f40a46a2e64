* laser DC through an ideal bias tee, with the RF port AC-coupled at the package plane
* The laser's DC is its supply less the forward voltage, behind the 5 ohm laser
* and 20 ohm damping resistor. A deck sets laser_supply (3.3 V nominal).
.param laser_forward=1.2
.subckt bias_tee pkg rf
vlaser supply 0 {laser_supply - laser_forward}
rlaser supply feed 25
lfeed feed pkg 1m
cblock pkg rf 1u
.ends bias_tee
