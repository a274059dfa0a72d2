.subckt kenola_comparator INP INN REFP REFN CK OUTP OUTN VDD VSS

* clocked tail
xm0 tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* signal and reference pairs
* 4 devices of 2.5 um2 at 5.46 mV um give a 6.9 mV input-referred offset sigma, inside 10 mV with the latch
xm1 dp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 dp REFN tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 dn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 dn REFP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cross-coupled latch
xm5 xa xb dp VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 xb xa dn VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 xa xb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 xb xa VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to vdd while CK is low
xm9 xa CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 xb CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 dp CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 dn CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers, low in reset
xm13 OUTP xa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 OUTP xa VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm15 OUTN xb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16 OUTN xb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
