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
* plate-B trim, the smallest MIM a side: it takes 1.5 % off the gain, which brings ss_cold under
* its limit with the string's trim group of two
xctp BP VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xctn BN VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

xamp BP BN OUTP OUTN XC VBP IBIAS VBPC VBN VBNC VDD VSS kenola_amp
xcmfb OUTP OUTN VCM XC VBN VDD VSS kenola_cmfb

xbias IBIAS VCM VBP VBPC VBN VBNC VCMI VDD VSS kenola_stagebias

.ends
