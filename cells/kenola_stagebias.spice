.subckt kenola_stagebias IBIAS VCM VBPC VBPO VBN VBNC VCMI VDD VSS

* ibias diode, at the m1 density
* both cascodes of this branch and the next have their gates grounded, so neither needs VBPC
* to start and no start-up circuit is needed. They still set vsd near 0.6 V, close to m1.
* 20 uA at 0.9 uA/um
xmpd pd IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=21.7 l=0.5 ad=6.293 as=6.293 pd=43.98 ps=43.98
* cascode, gate grounded
xmpdc IBIAS VSS pd VDD sky130_fd_pr__pfet_01v8 w=21.7 l=0.5 ad=6.293 as=6.293 pd=43.98 ps=43.98

* nmos bias, self-biased cascode
* 20 uA feed
xmp3 p3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=21.7 l=0.5 ad=6.293 as=6.293 pd=43.98 ps=43.98
* cascode, gate grounded
xmp3c VBNC VSS p3 VDD sky130_fd_pr__pfet_01v8 w=21.7 l=0.5 ad=6.293 as=6.293 pd=43.98 ps=43.98
* 15 kohm puts the cascode gates about 0.3 V over VBN, so m5 and m6 stay saturated at ff_hot
xrbn VBNC VBN VSS sky130_fd_pr__res_high_po_0p35 l=14
* at the m5c density, sets the cascode sources near 0.16 V
xmncr VBN VBNC nc VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* at the m3 density
xmnr nc VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos cascode gate
* narrow diode at 13 uA/um; its gate sits low enough for the 2 uA/um m1 cascode and leaves m1
* about 0.1 V above its vdsat
xmq VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* sink cascode
* output cascode gate, 0.12 V under VBPC, so the compact output cascode leaves m8 its headroom
xrq VBPC VBPO VSS sky130_fd_pr__res_high_po_0p35 l=5.5
xmnqc VBPO VBNC nq VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* sink, 20 uA
xmnq nq VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcmi replica
* XR is held near VCM + 0.35 (VDD - VCM) by the divider, so X follows the supply and keeps
* the m1 stack and the m2 stack in saturation at both supply ends.
* replica m1, 20 uA
xm1r pr IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=23.6 l=0.5 ad=6.844 as=6.844 pd=47.78 ps=47.78
* replica m1 cascode, at the m1 cascode density
xm1rc XR VBPC pr VDD sky130_fd_pr__pfet_01v8 w=10.1 l=0.5 ad=2.93 as=2.93 pd=20.78 ps=20.78
xrxa XR VCM VSS sky130_fd_pr__res_high_po_0p35 l=29.14
xrxb VDD XR VSS sky130_fd_pr__res_high_po_0p35 l=53.9
* replica m2 at its density, 20 uA
xm2r VCMI VCMI XR XR sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* replica m3 cascode
xm3cr VCMI VBNC n3r VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* replica m3, 20 uA
xm3r n3r VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvcmi VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends
