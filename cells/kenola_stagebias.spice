.subckt kenola_stagebias IBIAS VCM VBP VBPC VBN VBNC VCMI VDD VSS

* ibias diode, at the m1 density; IBIAS is the gate of every fixed pmos source in the stage
* both cascodes of this branch and the next have their gates grounded, so neither needs VBPC
* to start and no start-up circuit is needed. They still set vsd near 0.6 V, close to m1.
* 20 uA at 0.9 uA/um
xmpd pd IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=22.2 l=0.5 ad=6.438 as=6.438 pd=44.98 ps=44.98
xmpdc IBIAS VSS pd VDD sky130_fd_pr__pfet_01v8 w=22.2 l=0.5 ad=6.438 as=6.438 pd=44.98 ps=44.98

* nmos bias, self-biased cascode
xmp3 p3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=22.2 l=0.5 ad=6.438 as=6.438 pd=44.98 ps=44.98
xmp3c VBNC VSS p3 VDD sky130_fd_pr__pfet_01v8 w=22.2 l=0.5 ad=6.438 as=6.438 pd=44.98 ps=44.98
* 15 kohm puts the cascode gates about 0.3 V over VBN
xrbn VBNC VBN VSS sky130_fd_pr__res_high_po_0p35 l=14
xmncr VBN VBNC nc VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmnr nc VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos cascode gate
* narrow diode at 13 uA/um; its gate sits low enough for the 2 uA/um cascodes and leaves m1
* about 0.1 V above its vdsat
xmq VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnqc VBPC VBNC nq VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmnq nq VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcmi replica
* XR is held near VCM + 0.35 (VDD - VCM) by the divider, so X follows the supply and keeps
* the m1 stack and the m2 stack in saturation at both supply ends.
xm1r pr IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=22.2 l=0.5 ad=6.438 as=6.438 pd=44.98 ps=44.98
xm1rc XR VBPC pr VDD sky130_fd_pr__pfet_01v8 w=10.1 l=0.5 ad=2.93 as=2.93 pd=20.78 ps=20.78
xrxa XR VCM VSS sky130_fd_pr__res_high_po_0p35 l=29.14
xrxb VDD XR VSS sky130_fd_pr__res_high_po_0p35 l=53.9
* replica m2 at the m2 density, 20 uA
xm2r VCMI VCMI XR XR sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 ad=3.712 as=3.712 pd=26.18 ps=26.18
xm3cr VCMI VBNC n3r VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm3r n3r VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvcmi VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* arm replica
* Q is held at XR across seven units, three times ra, so the current of xma is (XR - VCM)/(3 ra)
* at every corner and resistor spread; m1b copies it three times into each arm
* a third of m1b, and lvt as m1b
xma pa VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=106.7 l=0.5 nf=2 ad=15.47 as=30.94 pd=107.28 ps=214.56
* wider than m1c's density; a matched one moved ic to 16 uA at ff_hot, too little to give back
xmac Q VBPC pa VDD sky130_fd_pr__pfet_01v8 w=106.7 l=0.5 nf=2 ad=15.47 as=30.94 pd=107.28 ps=214.56
xra1 Q ra1 VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xra2 ra1 ra2 VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xra3 ra2 ra3 VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xra4 ra3 ra4 VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xra5 ra4 ra5 VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xra6 ra5 ra6 VSS sky130_fd_pr__res_high_po_5p73 l=7.6
xra7 ra6 VCM VSS sky130_fd_pr__res_high_po_5p73 l=7.6

* error amplifier, Q against XR, driving VBP; the m1b gates are its compensation
* a 20 uA tail from the vbn diode; the lvt loads leave vbp near 1.2 V, room for the pair
xmoa VBP XR ot VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmob od Q ot VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmod od od VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoo VBP od VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmot ot VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
