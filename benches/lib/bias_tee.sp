* laser DC through an ideal bias tee, with the RF port AC-coupled at the package plane
* The laser's DC is its supply less the forward voltage, behind the laser and damping
* resistor of lib/laser.sp, which the deck includes first.
.subckt bias_tee pkg rf
vlaser supply 0 {laser_supply - laser_forward}
rlaser supply feed {laser_ohm + damping_ohm}
lfeed feed pkg 1m
cblock pkg rf 1u
.ends bias_tee
