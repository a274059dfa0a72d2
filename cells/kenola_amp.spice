.subckt kenola_amp INP INN OUTP OUTN XC VBP VBI VBPC VBN VBNC VDD VSS

* p half
* fixed share of x, i2 + level shift - ic/2 = 293 uA, mirrored from the 20 uA ibias diode
xm1ap s1p VBI VDD VDD sky130_fd_pr__pfet_01v8 w=380.6 l=0.5 nf=22 ad=55.2 as=57.7 pd=403.5 ps=421.6
* arm share, (x - vcm)/ra, 3x the replica of the arm; lvt, so its gate leaves the replica's
* error amplifier room
xm1bp s1p VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=8 ad=46.4 as=52.2 pd=324.64 ps=365.22
* cascode at 2 uA/um
xm1cp XP VBPC s1p VDD sky130_fd_pr__pfet_01v8 w=270 l=0.5 nf=6 ad=39.15 as=52.2 pd=271.74 ps=362.32
* follower, 250 uA at 1.6 uA/um, so it stays on when x steps at the start of amplify; bulk on x
* so its gate sees no body effect
xm2p DP INP XP XP sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=8 ad=23.2 as=26.1 pd=162.32 ps=182.61
* drain cascode; its gate rides 0.22 V plus a vsg under x, so m2 keeps a fixed vsd over the swing
xm2cp YP KP DP XP sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=8 ad=23.2 as=26.1 pd=162.32 ps=182.61
* rk drops 0.22 V at the 82 uA of m7s; m7 at twice the m2c density, so that k follows x fast
* against the wiring on k. rk is a 0p69 unit, because a 0p35 one of half the length breaks licon.1c
xrkp XP KRP VSS sky130_fd_pr__res_high_po_0p69 l=5.24
xm7p KP KP KRP XP sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=2 ad=3.77 as=7.54 pd=27.16 ps=54.32
xm7sp KP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74
* y sink, 250 uA at the 2 uA/um of the vbn diode
xm3cp YP VBNC s3p VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=2 ad=6.38 as=12.76 pd=45.16 ps=90.32
xm3p s3p VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=125 l=1 nf=4 ad=18.125 as=27.19 pd=127.9 ps=191.85
* common source into the output, about 330 uA; short for a small gate at y
xm5p OUTP YP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=8 ad=17.4 as=19.58 pd=122.32 ps=137.61
* output source, 60 uA from the ibias diode, so m5 keeps over half its current at full scale; no
* cascode, because the loop makes its output resistance of no account
xm4p OUTP VBI VDD VDD sky130_fd_pr__pfet_01v8 w=67 l=0.5 nf=2 ad=9.715 as=19.43 pd=68.16 ps=136.32

* n half, as the p half
xm1an s1n VBI VDD VDD sky130_fd_pr__pfet_01v8 w=380.6 l=0.5 nf=22 ad=55.2 as=57.7 pd=403.5 ps=421.6
xm1bn s1n VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=8 ad=46.4 as=52.2 pd=324.64 ps=365.22
xm1cn XN VBPC s1n VDD sky130_fd_pr__pfet_01v8 w=270 l=0.5 nf=6 ad=39.15 as=52.2 pd=271.74 ps=362.32
xm2n DN INN XN XN sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=8 ad=23.2 as=26.1 pd=162.32 ps=182.61
xm2cn YN KN DN XN sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=8 ad=23.2 as=26.1 pd=162.32 ps=182.61
xrkn XN KRN VSS sky130_fd_pr__res_high_po_0p69 l=5.24
xm7n KN KN KRN XN sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=2 ad=3.77 as=7.54 pd=27.16 ps=54.32
xm7sn KN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74
xm3cn YN VBNC s3n VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=2 ad=6.38 as=12.76 pd=45.16 ps=90.32
xm3n s3n VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=125 l=1 nf=4 ad=18.125 as=27.19 pd=127.9 ps=191.85
xm5n OUTN YN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=8 ad=17.4 as=19.58 pd=122.32 ps=137.61
xm4n OUTN VBI VDD VDD sky130_fd_pr__pfet_01v8 w=67 l=0.5 nf=2 ad=9.715 as=19.43 pd=68.16 ps=136.32

* string OUTP ra XP rb XC rb XN ra OUTN, one 500 ohm unit
* rb is two units; ra is two units and a trim group of two in parallel, so ra/rb = 1.25, which
* takes up the plate-B divider of the drawn wiring and the loop's shortfall
xrbp1 XP rbp VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xrbp2 rbp XC VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xrbn1 XN rbn VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xrbn2 rbn XC VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xrap1 OUTP rap1 VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xrap2 rap1 rap2 VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xrtp1 rap2 XP VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xrtp2 rap2 XP VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xran1 OUTN ran1 VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xran2 ran1 ran2 VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xrtn1 ran2 XN VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xrtn2 ran2 XN VSS sky130_fd_pr__res_high_po_5p73 l=7.6

* miller compensation, out to y
* 7 um holds 60 deg in common mode at full-scale residue at ss_hot; the 2 kohm moves the zero of
* m5 past the crossover
xccp YP zp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrzp zp OUTP VSS sky130_fd_pr__res_high_po_0p35 l=1.5
xccn YN zn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrzn zn OUTN VSS sky130_fd_pr__res_high_po_0p35 l=1.5

* xc is a common-mode ground above about 150 MHz, so the common-mode local loop sees the
* differential feedback factor near its crossover; 20 um left 59 deg at ss_hot, and 3 pF a slow
* tail in the residue
xcxc XC VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26


.ends
