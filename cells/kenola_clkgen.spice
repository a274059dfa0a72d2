.subckt kenola_clkgen CLK P1 P1B P1E P1EB P2 P2B P2E P2EB P2R P2D P2DB VDD VSS

* clock input
xmn1 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp1 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2 clkt clkb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2 clkt clkb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* non-overlap latch
* a side starts only once the other side's complements are past mid-rail
xmn3 n1 P2B n1_s1 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn4 n1_s1 P2DB n1_s2 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn5 n1_s2 clkt VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmp3 n1 P2B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4 n1 P2DB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp5 n1 clkt VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn6 n2 P1B n2_s1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn7 n2_s1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp6 n2 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp7 n2 clkb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn8 x1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp8 x1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn9 x2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp9 x2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* early lead
* six 1/2 inverters of about 25 ps keep each main phase up 150 ps after its early phase falls
xmn10 d1_1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp10 d1_1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn11 d1_2 d1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp11 d1_2 d1_1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn12 d1_3 d1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp12 d1_3 d1_2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn13 d1_4 d1_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp13 d1_4 d1_3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn14 d1_5 d1_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp14 d1_5 d1_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn15 n1d d1_5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp15 n1d d1_5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn16 d2_1 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp16 d2_1 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn17 d2_2 d2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp17 d2_2 d2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn18 d2_3 d2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp18 d2_3 d2_2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn19 d2_4 d2_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp19 d2_4 d2_3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn20 d2_5 d2_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp20 d2_5 d2_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn21 n2d d2_5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp21 n2d d2_5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main phases
* the nand of the latch and its delayed copy rises with the latch and falls one lead later
* p1 and p2 24/48 for 300 fF, 50 ps with 85 ps edges at tt as 4/8 into 50 fF
xmn22 g1 n1 g1_s1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn23 g1_s1 n1d VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp22 g1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp23 g1 n1d VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn24 g2 n2 g2_s1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn25 g2_s1 n2d VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp24 g2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp25 g2 n2d VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn26 p1a g1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp26 p1a g1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn27 P1 p1a VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp27 P1 p1a VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn28 p2a g2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp28 p2a g2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn29 P2 p2a VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp29 P2 p2a VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* complements, one stage behind
* p1b 60/120 for 1.4 pF of sampler and mdac gates, p2b 12/24 for 150 fF
xmn30 p1ba g1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmp30 p1ba g1 VDD VDD sky130_fd_pr__pfet_01v8 w=13.3 l=0.15 ad=3.857 as=3.857 pd=27.18 ps=27.18
xmn31 p1bb p1ba VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp31 p1bb p1ba VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn32 P1B p1bb VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmp32 P1B p1bb VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmn33 p2ba g2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp33 p2ba g2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn34 p2bb p2ba VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp34 p2bb p2ba VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn35 P2B p2bb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp35 P2B p2bb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* early phases
* gated by the driven main phase so that they never rise first, 16/32 for 250 fF
xmn36 e1n P1 e1n_s1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn37 e1n_s1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp36 e1n P1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp37 e1n x1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn38 e2n P2 e2n_s1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn39 e2n_s1 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp38 e2n P2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp39 e2n x2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn40 P1E e1n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp40 P1E e1n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn41 P2E e2n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp41 P2E e2n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* early complements, 4/8 for 50 fF
xmn42 e1b e1n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp42 e1b e1n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn43 P1EB e1b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp43 P1EB e1b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn44 e2b e2n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp44 e2b e2n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn45 P2EB e2b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp45 P2EB e2b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first stage reset pulse
* seven 1/2 inverters at l 0.45 set a 1.1 ns pulse from the driven p2, 4/8 for 50 fF
xmn46 r2_1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp46 r2_1 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn47 r2_2 r2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp47 r2_2 r2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn48 r2_3 r2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp48 r2_3 r2_2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn49 r2_4 r2_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp49 r2_4 r2_3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn50 r2_5 r2_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp50 r2_5 r2_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn51 r2_6 r2_5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp51 r2_6 r2_5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn52 r2n r2_6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp52 r2n r2_6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn53 rn r2n rn_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn54 rn_s1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp53 rn r2n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp54 rn P2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn55 P2R rn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp55 P2R rn VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* delayed p2
* seven more inverters hold p2d 180 ps behind the end of p2r, and p2d falls with p2
* 8/16 for the 100 fF of the first stage input gate
xmn56 r3_1 r2n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp56 r3_1 r2n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn57 r3_2 r3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp57 r3_2 r3_1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn58 r3_3 r3_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp58 r3_3 r3_2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn59 r3_4 r3_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp59 r3_4 r3_3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn60 r3_5 r3_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp60 r3_5 r3_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn61 r3_6 r3_5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp61 r3_6 r3_5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn62 r2f r3_6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp62 r2f r3_6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn63 x2d n2d VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp63 x2d n2d VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn64 dn x2d dn_s1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn65 dn_s1 r2f VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp64 dn x2d VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp65 dn r2f VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn66 P2D dn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp66 P2D dn VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn67 p2dq dn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp67 p2dq dn VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn68 P2DB p2dq VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp68 P2DB p2dq VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends
