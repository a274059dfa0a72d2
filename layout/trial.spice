* trial cell for the layout primitives: a transmission gate with its well on the signal side,
* a res_high_po row with dummies, the sampling capacitor array with its follower and plate-B
* switch, and a plain MIM
.subckt kenola_trial A B G GB AP AN BP BN X DF PSE VC R1 R2 R3 Q1 Q2 Y Z VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
xp A GB B B sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
xf DF BP X X sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=4
xsb BP PSE VC VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
xsbn BN PSE VC VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
xcsp1 BP AP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 BP AP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp3 BP AP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4 BP AP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 BN AN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 BN AN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3 BN AN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4 BN AN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xr1 R1 R2 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr2 R2 R3 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr3 R1 R3 VSS sky130_fd_pr__res_high_po_2p85 l=7.6
xr4 Q1 Q2 VSS sky130_fd_pr__res_high_po_0p35 l=5.31
xc1 Y Z sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xmd VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5
.ends
