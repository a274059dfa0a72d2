.subckt kenola_comparator_flash INP INN REFP REFN CK OUTP OUTN VDD VSS

* clocked tail
* twice the sub-ADC comparator's tail, for the pairs of twice its width
xm0 tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* signal and reference pairs
* twice the area of the sub-ADC comparator's pairs: at the outer flash thresholds both pairs work
* 0.25 V apart, which refers their mismatch to the input with more gain (doc/failures/flash_offset_outer.rst)
xm1 dp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xm2 dp REFN tail VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xm3 dn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xm4 dn REFP tail VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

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
