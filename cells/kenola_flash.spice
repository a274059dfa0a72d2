.subckt kenola_flash INP INN VREFP VREFN VCM PSE B2 B1 B0 VDD VSS

* comparator clock
* one inverter for 135 fF of comparator clocks, pull-up kept weak so that ck trails pse by 45 ps at ff_hot
xmn1 ck PSE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp1 ck PSE VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* wire load estimate
cwck ck VSS 15f

* input and reference isolation
* at an outer threshold every line carries two gates in the same states as those on its twin line,
* so signal and reference lines droop alike. the middle comparator has residue taps of its own,
* because its early decision would otherwise kick the signal lines alone.
* the reset kick must settle through the residue amplifier within the 4.3 ns of reset, so each line
* is kept short, 1.46 kohm with 64 fF of mim for each gate on it
xrip INP sigp VSS sky130_fd_pr__res_high_po_0p35 l=0.5
xrin INN sign VSS sky130_fd_pr__res_high_po_0p35 l=0.5
xrmp INP midp VSS sky130_fd_pr__res_high_po_0p35 l=0.5
xrmn INN midn VSS sky130_fd_pr__res_high_po_0p35 l=0.5
xrrp VREFP locp VSS sky130_fd_pr__res_high_po_0p35 l=0.5
xrrn VREFN locn VSS sky130_fd_pr__res_high_po_0p35 l=0.5
xrcm VCM loccm VSS sky130_fd_pr__res_high_po_0p35 l=0.5
xcip sigp VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcin sign VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcmp midp VSS sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
xcmn midn VSS sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
xcrp locp VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcrn locn VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xccm loccm VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* comparators at +0.25, 0 and -0.25 V
xc2 sigp sign locp locn ck b2raw b2raw_n VDD VSS kenola_comparator_flash
xc1 midp midn loccm loccm ck b1raw b1raw_n VDD VSS kenola_comparator_flash
xc0 sigp sign locn locp ck b0raw b0raw_n VDD VSS kenola_comparator_flash

* output buffers
* 2/4 for 10 fF of logic
xmn2 b2b b2raw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 b2b b2raw VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 B2 b2b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 B2 b2b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 b1b b1raw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 b1b b1raw VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5 B1 b1b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 B1 b1b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn6 b0b b0raw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp6 b0b b0raw VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn7 B0 b0b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp7 B0 b0b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
