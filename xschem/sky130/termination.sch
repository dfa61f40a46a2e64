v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Active back-termination: Ma1 on Ma2, replica at 1/25, Rg from OUT to VG} -160 -320 0 0 0.4 0.4 {}
T {Ma1} 380 -140 0 0 0.3 0.3 {}
T {Ma2} 380 -40 0 0 0.3 0.3 {}
T {Ma1 replica} 700 -140 0 0 0.3 0.3 {}
T {Ma2 replica} 700 -40 0 0 0.3 0.3 {}
T {Rg} 180 -120 0 0 0.3 0.3 {}
N 320 -70 320 -30 {lab=MID}
N 640 -70 640 -30 {lab=MIDR}
N 150 -160 150 -130 {lab=OUT}
N 150 -160 320 -160 {lab=OUT}
N 320 -160 320 -130 {lab=OUT}
N 150 -70 150 -40 {lab=VG}
N 150 -40 260 -40 {lab=VG}
N 260 -100 260 -40 {lab=VG}
N 260 -100 280 -100 {lab=VG}
C {iopin.sym} -120 -200 0 0 {name=p1 lab=OUT}
C {iopin.sym} -120 -170 0 0 {name=p2 lab=VG}
C {iopin.sym} -120 -140 0 0 {name=p3 lab=VB}
C {iopin.sym} -120 -110 0 0 {name=p4 lab=REPG}
C {iopin.sym} -120 -80 0 0 {name=p5 lab=REPD}
C {iopin.sym} -120 -50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 150 -100 0 0 {name=RG
L=1.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 130 -100 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MA1
L=0.18
W=160
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -100 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MA2
L=0.15
W=500
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=VB}
C {lab_pin.sym} 320 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 30 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=MR1
L=0.18
W=6.4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -130 2 0 {name=l6 sig_type=std_logic lab=REPD}
C {lab_pin.sym} 600 -100 0 0 {name=l7 sig_type=std_logic lab=REPG}
C {lab_pin.sym} 640 -100 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MR2
L=0.15
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 0 0 0 {name=l9 sig_type=std_logic lab=VB}
C {lab_pin.sym} 640 0 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 -160 0 0 {name=l12 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 150 -40 0 0 {name=l13 sig_type=std_logic lab=VG}
C {lab_pin.sym} 320 -50 2 0 {name=l14 sig_type=std_logic lab=MID}
C {lab_pin.sym} 640 -50 2 0 {name=l15 sig_type=std_logic lab=MIDR}
