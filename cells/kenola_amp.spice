.subckt kenola_amp INP INN OUTP OUTN CMC VBP VBPC VBN VBNC VDD VSS

* p half
* 590 uA at gm/ID 13, 0.85 uA/um; vsd 0.17 V set by VBPC
xm1p sp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=700 l=0.5 nf=70 ad=101.5 as=104.4 pd=720.3 ps=740.88
* cascode, gm ro 86, so R1/ro1 stays near 0.2 %
xm1cp XP VBPC sp VDD sky130_fd_pr__pfet_01v8 w=700 l=0.5 nf=70 ad=101.5 as=104.4 pd=720.3 ps=740.88
* follower, 77 uA at gm/ID 12; short channel keeps Cgs small against Cs
xm2p DP INP XP XP sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* drain cascode, holds m2 vsd at 0.26 V over the swing
xm2cp YP KP DP XP sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* 0.22 V at 41 uA, sets m2 vsd
xrkp XP KRP VSS sky130_fd_pr__res_high_po_0p35 l=5.31
* level shift at the m2c density, so m2c gate tracks X
xm4p KP KP KRP XP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* level shift sink, 41 uA
xm4sp KP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode at the m5c density
xm3cp YP VBNC s3p VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* y sink, 77 uA at 1.9 uA/um
xm3p s3p VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* x return, 475 uA at gm/ID 21; wide and short for low Vgs and low Cy
xm5p s5p YP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=260 l=0.15 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
* cascode, 7.9 uA/um
xm5cp XP VBNC s5p VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* copy of m5 into r2
xm6p s6p YP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=260 l=0.15 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
* same gate as m5c, so both drains sit at 0.15 V
xm6cp OUTP VBNC s6p VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* n half, as the p half
xm1n sn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=700 l=0.5 nf=70 ad=101.5 as=104.4 pd=720.3 ps=740.88
xm1cn XN VBPC sn VDD sky130_fd_pr__pfet_01v8 w=700 l=0.5 nf=70 ad=101.5 as=104.4 pd=720.3 ps=740.88
xm2n DN INN XN XN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm2cn YN KN DN XN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrkn XN KRN VSS sky130_fd_pr__res_high_po_0p35 l=5.31
xm4n KN KN KRN XN sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xm4sn KN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3cn YN VBNC s3n VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xm3n s3n VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm5n s5n YN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=260 l=0.15 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xm5cn XN VBNC s5n VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm6n s6n YN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=260 l=0.15 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
xm6cn OUTN VBNC s6n VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* r2 centre feed
* fixed part, 830 uA at the m1 density
xm7a st VBP VDD VDD sky130_fd_pr__pfet_01v8 w=980 l=0.5 nf=98 ad=142.1 as=145 pd=1008.42 ps=1029
* cascode of m7a
xm7ac T VBPC st VDD sky130_fd_pr__pfet_01v8 w=980 l=0.5 nf=98 ad=142.1 as=145 pd=1008.42 ps=1029
* cmfb share, 110 uA, three times the cmfb load
xm7b T CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32

* R1 and R2 from one 1 kohm unit
* R1 half is two units in parallel with eight in series, so R2/R1 = 2.125 and the nominal
* shortfall of the follower and of Cp is absorbed. Dummy units go at both ends of each row.
xr1pa XP XC VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1pb XP XC VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1pt1 XP tp1 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1pt2 tp1 tp2 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1pt3 tp2 tp3 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1pt4 tp3 tp4 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1pt5 tp4 tp5 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1pt6 tp5 tp6 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1pt7 tp6 tp7 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1pt8 tp7 XC VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1na XN XC VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1nb XN XC VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1nt1 XN tn1 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1nt2 tn1 tn2 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1nt3 tn2 tn3 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1nt4 tn3 tn4 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1nt5 tn4 tn5 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1nt6 tn5 tn6 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1nt7 tn6 tn7 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr1nt8 tn7 XC VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr2p OUTP T VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr2n OUTN T VSS sky130_fd_pr__res_high_po_2p85 l=7.6

* compensation at Y
* each Y is tied to the centre of R1, which is a ground for the differential loop and the
* output of the common-mode loop. The common-mode X loop, which R1 does not damp, gets Miller
* compensation through the R1 halves; the differential loop sees a plain 290 fF.
xccp YP XC sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xccn YN XC sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcyp YP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcyn YN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends
