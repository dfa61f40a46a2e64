* dummy load of OUTB: 12.5 ohm to VDD through its own bond wire and pin, from lib/package.sp
.param dummy_ohm=12.5

.subckt dummy outb vdd
rdummy vdd pkg {dummy_ohm}
xpackage pkg outb package
.ends dummy
