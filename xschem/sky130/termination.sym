v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 7 100 -60 120 -60 {}
L 7 -120 -60 -100 -60 {}
L 7 -120 -20 -100 -20 {}
L 7 -120 20 -100 20 {}
L 7 -120 60 -100 60 {}
L 7 0 80 0 100 {}
B 5 117.5 -62.5 122.5 -57.5 {name=OUT dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VG dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VB dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=REPG dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=REPD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 20 0 0 0.25 0.25 {hcenter=true}
T {OUT} 95 -65 0 1 0.2 0.2 {}
T {VG} -95 -65 0 0 0.2 0.2 {}
T {VB} -95 -25 0 0 0.2 0.2 {}
T {REPG} -95 15 0 0 0.2 0.2 {}
T {REPD} -95 55 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
