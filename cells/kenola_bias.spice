.subckt kenola_bias IREF IB0 IB1 IB2 IB3 VDD VSS

* IREF diode and one 20 uA leg per stage
* the legs drive the stages' own diodes, which sit 0.4 to 0.8 V above VSS over the corners.
* 20 uA at gm/ID 10, long for matching and ro
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* legs to stages 1 to 4
xmo0 IB0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo1 IB1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo2 IB2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo3 IB3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcref IREF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
