.subckt kenola_mdac INP INN OUTP OUTN VREFP VREFN VCM IBIAS PS PSB PSE SELP SELPB SELZ SELZB SELN SELNB VDD VSS

* input gates
* input gate
xsinp AP PS INP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* input gate
xsipp AP PSB INP INP sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* input gate
xsinn AN PS INN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* input gate
xsipn AN PSB INN INN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* dac switches, p side
* dac gate
xsdpn1 AP SELP VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dac gate
xsdpp1 AP SELPB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* dac gate
xsdpn2 AP SELZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dac gate
xsdpp2 AP SELZB VCM VCM sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* dac gate
xsdpn3 AP SELN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dac gate
xsdpp3 AP SELNB VREFN VREFN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* dac switches, n side
* dac gate
xsdnn1 AN SELP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dac gate
xsdnp1 AN SELPB VREFN VREFN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* dac gate
xsdnn2 AN SELZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dac gate
xsdnp2 AN SELZB VCM VCM sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* dac gate
xsdnn3 AN SELN VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dac gate
xsdnp3 AN SELNB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* plate b switches
* plate b to vcmi
xsbp BP PSE VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* plate b to vcmi
xsbn BN PSE VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling capacitors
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

* bias
* ibias diode
xmpd pd IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=15.3 l=0.5 ad=4.437 as=4.437 pd=31.18 ps=31.18
* ibias diode cascode
xmpdc IBIAS VBPC pd VDD sky130_fd_pr__pfet_01v8 w=15.3 l=0.5 ad=4.437 as=4.437 pd=31.18 ps=31.18
* nmos branch feed
xmp3 VBNC IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=15.3 l=0.5 ad=4.437 as=4.437 pd=31.18 ps=31.18
xrbn VBNC VBN VSS sky130_fd_pr__res_high_po_0p35 l=11.58
* ref cascode
xmncr VBN VBNC nc VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* ref
xmnr nc VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode gate diode
xmq VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18
* sink cascode
xmnqc VBPC VBNC nq VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* sink
xmnq nq VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcmi replica
* replica m1, 30 uA
xm1r pr IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=22.9 l=0.5 ad=6.641 as=6.641 pd=46.38 ps=46.38
* replica m1 cascode
xm1rc XR VBPC pr VDD sky130_fd_pr__pfet_01v8 w=22.9 l=0.5 ad=6.641 as=6.641 pd=46.38 ps=46.38
xrx XR VCM VSS sky130_fd_pr__res_high_po_0p35 l=29
* replica m2, 20 uA
xm2r VCMI VCMI XR XR sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* replica m3 cascode
xm3cr VCMI VBNC n3r VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* replica m3
xm3r n3r VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvcmi VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

cwap AP VSS 5f
cwan AN VSS 5f
cwbp BP VSS 1f
cwbn BN VSS 1f
cwop OUTP VSS 10f
cwon OUTN VSS 10f
.ends
