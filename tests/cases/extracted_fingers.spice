* pair, extracted by Magic
.subckt pair VDD VSS INP OUTN TAIL NBIAS
X0 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.32 pd=8.33 as=1.16 ps=8.29 w=8 l=0.15
X1 TAIL INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.32 ps=8.33 w=8 l=0.15
X2 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.32 pd=8.33
+ as=2.32 ps=16.58 w=8 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=0 ps=0 w=8 l=0.15
X4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=4 l=2
X6 VDD OUTN VSS sky130_fd_pr__res_high_po_1p41 l=3.13
Cw0 OUTN VSS 1.5e-15
Cw1 INP TAIL 2.5e-16
.ends pair
