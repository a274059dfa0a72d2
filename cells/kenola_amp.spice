.subckt kenola_amp INP INN OUTP OUTN T CMC VBP VBPC VBPO VBN VBNC VDD VSS

* p half
* 600 uA at gm/ID 13, 0.81 uA/um in the 14 drawn fingers; vsd set by VBPC
xm1p sp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=742 l=0.5 nf=14 ad=107.59 as=122.96 pd=746.06 ps=852.64
* cascode at 2 uA/um: it has headroom to spare, and its drain is most of the capacitance at X,
* which sets the local loop's second pole
xm1cp XP VBPC sp VDD sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=6 ad=43.5 as=58.0 pd=301.74 ps=402.32
* follower, 77 uA at gm/ID 12; short channel keeps Cgs small against Cs
xm2p DP INP XP XP sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* drain cascode, holds m2 vsd at 0.26 V over the swing
xm2cp YP KP DP XP sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* 0.22 V at 41 uA, sets m2 vsd
xrkp XP KRP VSS sky130_fd_pr__res_high_po_0p35 l=5.31
* level shift at the m2c density, so m2c gate tracks X
xm4p KP KP KRP XP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
* level shift sink, 41 uA
xm4sp KP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode at the m5c density
xm3cp YP VBNC s3p VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
* y sink, 77 uA at 1.9 uA/um
xm3p s3p VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* x return, 480 uA at gm/ID 19; L 0.15, because the gate area of m5 and m6 is most of the capacitance at Y
xm5p s5p YP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
* cascode, 12 fingers as m5
xm5cp XP VBNC s5p VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* copy of m5 into r2, one finger more: 13/12 = 1.083 takes up the shortfall of the follower, the
* plate-B divider and the drawn strap
xm6p s6p YP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=260 l=0.15 nf=13 ad=40.6 as=40.6 pd=284.06 ps=284.06
* same gate and density as m5c, so both drains sit at the same voltage
xm6cp OUTP VBNC s6p VSS sky130_fd_pr__nfet_01v8_lvt w=52 l=0.35 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06

* n half, as the p half
xm1n sn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=742 l=0.5 nf=14 ad=107.59 as=122.96 pd=746.06 ps=852.64
xm1cn XN VBPC sn VDD sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=6 ad=43.5 as=58.0 pd=301.74 ps=402.32
xm2n DN INN XN XN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm2cn YN KN DN XN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xrkn XN KRN VSS sky130_fd_pr__res_high_po_0p35 l=5.31
xm4n KN KN KRN XN sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
xm4sn KN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3cn YN VBNC s3n VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm3n s3n VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm5n s5n YN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
xm5cn XN VBNC s5n VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xm6n s6n YN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=260 l=0.15 nf=13 ad=40.6 as=40.6 pd=284.06 ps=284.06
xm6cn OUTN VBNC s6n VSS sky130_fd_pr__nfet_01v8_lvt w=52 l=0.35 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06

* output sources
* each output has its own source for the standing current of m6, so r2 carries only the signal
* and T, with no dc current, is the output common mode that the cmfb senses. The fixed share
* follows m1 and so tracks m6 over the corners; the cmfb trims the rest.
* fixed share, 428 uA at the m1 density
xm8ap s8p VBP VDD VDD sky130_fd_pr__pfet_01v8 w=516 l=0.5 nf=10 ad=74.82 as=89.784 pd=518.9 ps=622.68
* cmfb share, 90 uA, three times the cmfb diode
xm8bp s8p CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* cascode at 4 uA/um and L 0.35, small for the drain load at the output; its gate sits 0.12 V
* under VBPC to give m8 the headroom that its higher density takes
xm8cp OUTP VBPO s8p VDD sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16
xm8an s8n VBP VDD VDD sky130_fd_pr__pfet_01v8 w=516 l=0.5 nf=10 ad=74.82 as=89.784 pd=518.9 ps=622.68
xm8bn s8n CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm8cn OUTN VBPO s8n VDD sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16

* R1 and R2 from one 500 ohm unit, 5.73 by 7.6 um
* each R1 half is two by two units and each R2 two units in series, so R2/R1 = 2 from identical
* units; the copy ratio 13/12 sets the rest of the gain. Dummy units go at both ends of each row.
xr1pa XP r1pa VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr1pb r1pa XC VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr1pc XP r1pc VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr1pd r1pc XC VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr1na XN r1na VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr1nb r1na XC VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr1nc XN r1nc VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr1nd r1nc XC VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr2pa OUTP r2p VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr2pb r2p T VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr2na OUTN r2n VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xr2nb r2n T VSS sky130_fd_pr__res_high_po_5p73 l=7.6

* compensation at Y
* each Y is tied to the centre of R1, which is a ground for the differential loop and the
* output of the common-mode loop. The common-mode X loop, which R1 does not damp, gets Miller
* compensation through the R1 halves; the differential loop sees a plain 290 fF.
xccp YP XC sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn YN XC sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcyp YP VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcyn YN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.ends
