.subckt kenola_subadc INP INN VREFP VREFN PSE PA RST SELP SELPB SELZ SELZB SELN SELNB HI LO VDD VSS

* threshold ladder
* four 4.4 kohm units, 14 uA from the references
xr1 VREFP tapp VSS sky130_fd_pr__res_high_po_0p35 l=3.5
xr2 tapp mid VSS sky130_fd_pr__res_high_po_0p35 l=3.5
xr3 mid tapn VSS sky130_fd_pr__res_high_po_0p35 l=3.5
xr4 tapn VREFN VSS sky130_fd_pr__res_high_po_0p35 l=3.5

* tap decoupling
* 250 fF on 3.3 kohm lets a tap droop under kickback about as far as a residue line,
* so the reference pair loses as much drive as the signal pair
xc1 tapp VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2 tapn VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* comparator clock
* one inverter for 90 fF of comparator clocks, pull-up kept weak so that ck trails pse by 45 ps at ff_hot
xmn1 ck PSE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1 ck PSE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load estimate
cwck ck VSS 10f

* comparators at +0.125 and -0.125 V
xhi INP INN tapp tapn ck hiraw hiraw_n VDD VSS kenola_comparator
xlo INN INP tapp tapn ck loraw loraw_n VDD VSS kenola_comparator

* raw bits
* 2/4 drives 10 fF outside and three decoder gates, 30 ps at tt
xmn2 hib hiraw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 hib hiraw VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 HI hib VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 HI hib VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 lob loraw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 lob loraw VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5 LO lob VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 LO lob VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn6 zero HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7 zero LO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp6 zero HI zero_s1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp7 zero_s1 LO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* select decoder
* pa switches the device next to the output; a select rises 95 ps after pa at tt
* with 20 fF of nmos gates on it and 70 fF of pmos gates on its complement
xmn8 SELPB PA selp_s1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn9 selp_s1 HI VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp8 SELPB PA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp9 SELPB HI VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn10 SELP SELPB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp10 SELP SELPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* seln also needs hi low, so that two selects can never be high together
xmn11 SELNB PA seln_s1 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmn12 seln_s1 LO seln_s2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmn13 seln_s2 hib VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmp11 SELNB PA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp12 SELNB LO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp13 SELNB hib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn14 SELN SELNB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp14 SELN SELNB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* selz is also forced by the reset pulse of the first stage
xmn15 SELZB PA selz_n VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn16 selz_n zero VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn17 SELZB RST VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp15 SELZB RST selz_p VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp16 selz_p PA VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp17 selz_p zero VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn18 SELZ SELZB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp18 SELZ SELZB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
