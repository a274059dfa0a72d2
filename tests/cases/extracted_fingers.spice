* three fingers of one device, one of them with drain and source swapped, and a lone device
.subckt cell A B G VDD VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=1 ps=5 w=20 l=0.15
X1 VSS G A VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=11 as=4 ps=12 w=20 l=0.15
X2 A G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=1 ps=5 w=20
+ l=0.15
X3 B G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=4 l=0.35
X4 A B VSS sky130_fd_pr__res_high_po_5p73 l=7.6
Cw0 A B 2e-15
Cw1 A G 5e-17
Cw2 B G 3e-17
Cw3 A VSS 1.5f
Cw4 B A 1e-15
.ends cell
