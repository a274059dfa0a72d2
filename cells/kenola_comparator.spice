.subckt kenola_comparator INP INN REFP REFN CK OUTP OUTN VDD VSS

* clocked tail
* 16 um keeps the tail out of the way of the input pair, 45 fF on ck with the reset gates
xm0 tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* signal and reference pairs
* gm/id 5 at l 0.2, about 75 uA/um as evaluation starts
* 2.4 um2 a device, so four devices at 5.46 mV um give 7.0 mV of offset sigma (7.8 mV over 200 mismatch draws with the latch)
xm1 dp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 dp REFN tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3 dn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 dn REFP tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled latch
* small next to the input pair, regeneration tau about 30 ps at tt
xm5 xa xb dp VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 xb xa dn VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 xa xb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 xb xa VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while ck is low
xm9 xa CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 xb CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 dp CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 dn CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, low in reset
* 1.5/3 for one local gate of about 5 fF, 25 ps
xm13 OUTP xa VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm14 OUTP xa VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm15 OUTN xb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm16 OUTN xb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends
