.subckt kenola_amp INP INN OUTP OUTN CMC VBP VBPC VBN VBNC VDD VSS

* m1 source, 420 uA
xm1p sp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=42 ad=60.9 as=63.8 pd=432.18 ps=452.76
* m1 cascode
xm1cp XP VBPC sp VDD sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=42 ad=60.9 as=63.8 pd=432.18 ps=452.76
* follower, 80 uA
xm2p DP INP XP XP sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* drain cascode, gate follows x
xm2cp YP KP DP XP sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrkp XP KRP VSS sky130_fd_pr__res_high_po_0p35 l=5.31
* level shift, copy of m2c
xm4p KP KP KRP XP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* level shift sink
xm4sp KP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* m3 cascode, 5.7 uA/um like m5c
xm3cp YP VBNC s3p VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* y sink, 80 uA at 2 uA/um
xm3p s3p VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* x return, 340 uA at 2.8 uA/um, gm/ID 16 for gm5 R1 above 3
xm5p s5p YP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* m5 cascode, 5.7 uA/um
xm5cp XP VBNC s5p VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* copy of m5 into r2
xm6p s6p YP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* same bias as m5c so both drains match
xm6cp OUTP VBNC s6p VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* m1 source, 420 uA
xm1n sn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=42 ad=60.9 as=63.8 pd=432.18 ps=452.76
* m1 cascode
xm1cn XN VBPC sn VDD sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=42 ad=60.9 as=63.8 pd=432.18 ps=452.76
* follower, 80 uA
xm2n DN INN XN XN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* drain cascode, gate follows x
xm2cn YN KN DN XN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrkn XN KRN VSS sky130_fd_pr__res_high_po_0p35 l=5.31
* level shift, copy of m2c
xm4n KN KN KRN XN sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* level shift sink
xm4sn KN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* m3 cascode, 5.7 uA/um like m5c
xm3cn YN VBNC s3n VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* y sink, 80 uA at 2 uA/um
xm3n s3n VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* x return, 340 uA at 2.8 uA/um, gm/ID 16 for gm5 R1 above 3
xm5n s5n YN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* m5 cascode, 5.7 uA/um
xm5cn XN VBNC s5n VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* copy of m5 into r2
xm6n s6n YN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* same bias as m5c so both drains match
xm6cn OUTN VBNC s6n VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* copy of both m1, 840 uA
xm7a st VBP VDD VDD sky130_fd_pr__pfet_01v8 w=840 l=0.5 nf=84 ad=121.8 as=124.7 pd=864.36 ps=884.94
* cascode of m7a
xm7ac T VBPC st VDD sky130_fd_pr__pfet_01v8 w=840 l=0.5 nf=84 ad=121.8 as=124.7 pd=864.36 ps=884.94
* cmfb-controlled part, 80 uA nominal
xm7b T CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* sink cascode
xm7sc T VBNC s7 VSS sky130_fd_pr__nfet_01v8_lvt w=59 l=0.35 nf=7 ad=9.777 as=9.777 pd=69.75 ps=69.75
* sink, copies of both m3 plus the m7b share
xm7s s7 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=168 l=1 nf=14 ad=24.36 as=27.84 pd=172.06 ps=196.64

xr1pa XP XC VSS sky130_fd_pr__res_high_po_2p85 l=8.39
xr1pb XP XC VSS sky130_fd_pr__res_high_po_2p85 l=8.39
xr1na XN XC VSS sky130_fd_pr__res_high_po_2p85 l=8.39
xr1nb XN XC VSS sky130_fd_pr__res_high_po_2p85 l=8.39
xr2p OUTP T VSS sky130_fd_pr__res_high_po_2p85 l=8.39
xr2n OUTN T VSS sky130_fd_pr__res_high_po_2p85 l=8.39

xccp YP XC sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xccn YN XC sky130_fd_pr__cap_mim_m3_1 w=12 l=12

cwxp XP VSS 5f
cwxn XN VSS 5f
cwyp YP VSS 3f
cwyn YN VSS 3f
cwt T VSS 5f
.ends
