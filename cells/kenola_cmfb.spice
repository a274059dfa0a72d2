.subckt kenola_cmfb OUTP OUTN VCM CMC VBN VDD VSS

* tail, 40 uA at the m3 density
xmta ta VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* sense pair, 20 uA, overdrive 0.19 V for the 0.25 V swing
xma1 dout OUTP ta VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference side of the same pair
xma2 CMC VCM ta VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, 40 uA at the m3 density
xmtb tb VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* sense pair, 20 uA, overdrive 0.19 V for the 0.25 V swing
xmb1 dout OUTN tb VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference side of the same pair
xmb2 CMC VCM tb VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load of the reference sides, mirrored 1:2 by m7b
xmlc CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
* matching load on the sense sides
xmlo dout dout VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
.ends
