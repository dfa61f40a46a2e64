* made-up extracted termination for the capacitance post script: pieces of VC and VG in both cases,
* a capacitor between them, and one on a net whose name only starts like VC
.subckt termination OUT VC VGB VB REPD REPS VSS
X0 OUT vg__label0xt1 mid VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.18
X1 vg__label0xt1 VC__label2xt0 sky130_fd_pr__cap_mim_m3_1 l=29 w=29
Cw1 VC__label2xt0 VSS 30f
Cw2 VSS VC 0.012p
Cw3 vg__label0xt1 VSS 7e-15
Cw4 MID vg__label0xn3 2.5f
Cw5 VC__label2xt1 vg__label0xt1 200f
Cw6 vg VC 22.5f
Cw7 VCX VSS 1p
Cw8 OUT
+ VC__label2xt1 0.5f
.ends termination
