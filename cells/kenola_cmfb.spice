.subckt kenola_cmfb OUTP OUTN VCM XC VBN VDD VSS

* output common mode by two 40 kohm resistors, which draw 6 uA at full scale beside the 150 uA of
* the weaker m5
* a pair on each output could not stay linear: with a sink under it, the low side left
* saturation at ss_cold, and with a resistor tail the sense became expansive
xrap OUTP CMS VSS sky130_fd_pr__res_high_po_0p35 l=38
xran OUTN CMS VSS sky130_fd_pr__res_high_po_0p35 l=38

* error amplifier, CMS against VCM, 10 uA a side
* long devices and a low current for a loop gain above 10 at ff_hot, where a 40 uA tail, the
* pair at L 0.5 and the load at L 1 gave 7.8
xms A CMS t VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr B VCM t VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt t VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, diode on B, output on A
xmlb B B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmla A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* ic into the string centre, 57 to 93 uA at balance; A falls as the output common mode rises
xmic XC A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* dominant pole of the loop, an inverted nmos of about 1.7 pF
* it keeps the loop under 10 MHz, so the cmfb does not answer the amplify phase's own common-mode
* steps within the phase, whose tail reached the residue at 90 MHz
xca VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends
