.subckt kenola_sampler VINP VINN HP HN P1 P1B P1E P2 VDD VSS

* input gates, pmos wells on the input side
* ron 47 to 80 ohm over 0.65 to 1.15 V at ss_cold, a spread of 33 ohm against 40 ohm for 1 pF
* the pmos sets the peak at mid-rail and takes 350 fF of gate (2.2 fF/um at l 0.35)
xn1 VINP P1 HP VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1 VINP P1B HP VINP sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xn2 VINN P1 HN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2 VINN P1B HN VINN sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58

* charge-cancelling dummies, source and drain on H, on while the input gates are off
* at 0.3 of each input gate they take back the share of channel charge that the gates leave on H,
* so that H keeps the input's common mode (half-size dummies overcompensate)
* the pmos well sits on H, as the input gate's sits on its input
xdn1 HP P1B HP VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdp1 HP p1bn HP HP sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdn2 HN P1B HN VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdp2 HN p1bn HN HN sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58

* dummy gate, one inverter behind p1b so that the pmos dummies turn on after the input gates are off
* 8/16 for 300 fF of dummy gate, whose edge need only end before stage 1 samples H on p2d
xn8 p1bn P1B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp6 p1bn P1B VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* hold capacitors, 1 pF a side
xcp1 HP bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp2 HP bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp3 HP bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp4 HP bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn1 HN bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn2 HN bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn3 HN bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn4 HN bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* bottom-plate switches to vss
* 38 ohm at full gate drive, independent of the signal because the plate sits at vss
xn3 bp plate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn4 bn plate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* local gate, plate = p1e or p2
* plate falling is the sampling instant, so its pull-down is 6 um for 30 ps into 70 fF
xn5 platen P1E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 platen P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 platen P1E pl1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 pl1 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn7 plate platen VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp5 plate platen VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire load estimate
cwbp bp VSS 10f
cwbn bn VSS 10f
* n-well of each pmos dummy, about 50 by 3 um
cwdp HP VSS 25f
cwdn HN VSS 25f

.ends
