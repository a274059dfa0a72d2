.subckt kenola_cmfb OUTP OUTN VCM XC VBN VDD VSS

* output common mode by two 40 kohm resistors
* a pair on each output could not stay linear: with a sink under it, the low side left
* saturation at ss_cold, and with a resistor tail the sense became expansive
xrap OUTP CMS VSS sky130_fd_pr__res_high_po_0p35 l=38
xran OUTN CMS VSS sky130_fd_pr__res_high_po_0p35 l=38

* error amplifier, CMS against VCM, 20 uA a side
xms A CMS t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr B VCM t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt t VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* mirror load, diode on B, output on A
xmlb B B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmla A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ic into the string centre, 50 uA at balance; A falls as the output common mode rises
xmic XC A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* dominant pole of the loop, an inverted nmos of about 1.7 pF
* it keeps the loop near 10 MHz, so the cmfb does not answer the amplify phase's own common-mode
* steps within the phase, whose tail reached the residue at 90 MHz
xca VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends
