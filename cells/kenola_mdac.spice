.subckt kenola_mdac INP INN OUTP OUTN VREFP VREFN VCM IBIAS PS PSB PSE SELP SELPB SELZ SELZB SELN SELNB VDD VSS

* input gates, PMOS well on the signal side
* each pair is about 150 ohm over 0.65 to 1.15 V, 30 ps on Cs
xsinp AP PS INP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsipp AP PSB INP INP sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsinn AN PS INN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsipn AN PSB INN INN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* dac switches, p side, sized as the input gates
xsdpn1 AP SELP VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsdpp1 AP SELPB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsdpn2 AP SELZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsdpp2 AP SELZB VCM VCM sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsdpn3 AP SELN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsdpp3 AP SELNB VREFN VREFN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* dac switches, n side
xsdnn1 AN SELP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsdnp1 AN SELPB VREFN VREFN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsdnn2 AN SELZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsdnp2 AN SELZB VCM VCM sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsdnn3 AN SELN VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsdnp3 AN SELNB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* plate B switches
* lvt because vcmi reaches 0.8 V at ss_hot, where a standard 4 um switch needed 1.5 ns to reset plate B
xsbp BP PSE VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsbn BN PSE VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sampling capacitors, four 50 fF units a side, capm plate on the follower gate
xcsp1 BP AP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 BP AP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp3 BP AP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4 BP AP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 BN AN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 BN AN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3 BN AN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4 BN AN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

xamp BP BN OUTP OUTN CMC IBIAS VBPC VBN VBNC VDD VSS kenola_amp
xcmfb OUTP OUTN VCM CMC VBN VDD VSS kenola_cmfb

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
xrbn VBNC VBN VSS sky130_fd_pr__res_high_po_0p35 l=11.58
* at the m5c density, sets the cascode sources near 0.16 V
xmncr VBN VBNC nc VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* at the m3 density
xmnr nc VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos cascode gate
* narrow diode, 7.4 uA/um puts m1 at 0.17 V vsd
xmq VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
* sink cascode
xmnqc VBPC VBNC nq VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* sink, 20 uA
xmnq nq VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcmi replica
* XR is held near VCM + 0.35 (VDD - VCM) by the divider, so X follows the supply and keeps
* the m1 stack and the m2 stack in saturation at both supply ends.
* replica m1, 20 uA
xm1r pr IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=23.6 l=0.5 ad=6.844 as=6.844 pd=47.78 ps=47.78
* replica m1 cascode
xm1rc XR VBPC pr VDD sky130_fd_pr__pfet_01v8 w=23.6 l=0.5 ad=6.844 as=6.844 pd=47.78 ps=47.78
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
