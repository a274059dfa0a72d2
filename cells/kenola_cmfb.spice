.subckt kenola_cmfb T VCM CMC VBN VBPO VDD VSS

* sense pair, T against VCM
* T is the midpoint of the two R2, so it carries no differential swing and the pair sees only the
* common-mode error.
* tail, 60 uA at the m3 density
xmt tail VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* 30 uA at 5 uA/um
xmsense dt T tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmref CMC VCM tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* loads
* cmc diode at 3 uA/um, mirrored three times into each m8b; a small ratio keeps the pole at cmc
* above the loop's unity gain
xmlc lc CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode at the m8c density and gate, so the diode sits at the vsd of m8b and the ratio holds
* from weak inversion at ff_hot to the edge of triode at ss_cold
xmlcc CMC VBPO lc VDD sky130_fd_pr__pfet_01v8 w=7.7 l=0.35 ad=2.233 as=2.233 pd=15.98 ps=15.98
* sense side, as the cmc side
xmlt lt dt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmltc dt VBPO lt VDD sky130_fd_pr__pfet_01v8 w=7.7 l=0.35 ad=2.233 as=2.233 pd=15.98 ps=15.98

* feedforward from T to cmc
* carries the loop past the poles of the cmc diode and its cascode, which left 24 to 39 deg alone;
* 290 fF gives 53 deg at ff_hot
xcff CMC T sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
