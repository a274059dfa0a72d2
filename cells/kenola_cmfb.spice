.subckt kenola_cmfb OUTP OUTN VCM CMC VBN VDD VSS

* two source-coupled pairs
* tail, 40 uA at the m3 density
xmta ta VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 20 uA at gm/ID 13; 0.27 V linear range covers the 0.25 V swing
xma1 dout OUTP ta VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference side
xma2 CMC VCM ta VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb tb VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmb1 dout OUTN tb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 CMC VCM tb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads
* 40 uA, mirrored into m7b
xmlc CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
* matches the drains of the sense sides
xmlo dout dout VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
.ends
