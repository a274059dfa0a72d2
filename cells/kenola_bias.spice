.subckt kenola_bias IREF IB0 IB1 IB2 IB3 VDD VSS

* diode, 20 uA
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* stage 1 leg
xmo0 IB0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* stage 2 leg
xmo1 IB1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* stage 3 leg
xmo2 IB2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* stage 4 leg
xmo3 IB3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcref IREF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
