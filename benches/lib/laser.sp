* DFB laser on its damping resistor, from the laser supply to the package side of the bond wire
* Its forward voltage is ideal, and its 5 ohm carries 2 pF, as in the Active Back-Termination
* thesis, section 2-2. A deck sets laser_supply (3.3 V nominal).
.param laser_forward=1.2
.param laser_ohm=5
.param laser_cap=2p
.param damping_ohm=20

.subckt laser pkg
vsupply supply 0 {laser_supply}
vforward supply anode {laser_forward}
vcurrent anode junction 0
rlaser junction inner {laser_ohm}
claser junction inner {laser_cap}
rdamping inner pkg {damping_ohm}
.ends laser
