.subckt kenola_adc VINP VINN CLK IREF VREFP VREFN VCM HI1 LO1 HI2 LO2 HI3 LO3 HI4 LO4 B2 B1 B0 VDD VSS

* supply ammeters, one for each group on each rail
* the decoupling stays on the pins, so that each ammeter averages to its own group's current
vstage_vdd VDD vdd_stage 0
vstage_vrefp VREFP vrefp_stage 0
vstage_vrefn VREFN vrefn_stage 0
vstage_vcm VCM vcm_stage 0
vcomp_vdd VDD vdd_comp 0
vcomp_vrefp VREFP vrefp_comp 0
vcomp_vrefn VREFN vrefn_comp 0
vcomp_vcm VCM vcm_comp 0
vclock_vdd VDD vdd_clock 0
vbias_vdd VDD vdd_bias 0

* clocks and bias
xclk CLK p1 p1b p1e p1eb p2 p2b p2e p2eb p2r p2d p2db vdd_clock VSS kenola_clkgen
xbias IREF ib1 ib2 ib3 ib4 vdd_bias VSS kenola_bias

* front end
* the sampler's supply only feeds its bottom-plate gate, so it is counted with the clock drivers
xsampler VINP VINN hp hn p1 p1b p1e p2 vdd_clock VSS kenola_sampler

* stage 1 resets its Cs on p2r and samples H on p2d only, so no charge of the last symbol reaches H
xmdac1 hp hn o1p o1n vrefp_stage vrefn_stage vcm_stage ib1 p2d p2db p2e s1p s1pb s1z s1zb s1n s1nb vdd_stage VSS kenola_mdac
xsub1 hp hn vrefp_comp vrefn_comp p2e p1 p2r s1p s1pb s1z s1zb s1n s1nb HI1 LO1 vdd_comp VSS kenola_subadc

* stages 2 to 4, each fed crossed from the stage before
xmdac2 o1n o1p o2p o2n vrefp_stage vrefn_stage vcm_stage ib2 p1 p1b p1e s2p s2pb s2z s2zb s2n s2nb vdd_stage VSS kenola_mdac
xsub2 o1n o1p vrefp_comp vrefn_comp p1e p2 VSS s2p s2pb s2z s2zb s2n s2nb HI2 LO2 vdd_comp VSS kenola_subadc
xmdac3 o2n o2p o3p o3n vrefp_stage vrefn_stage vcm_stage ib3 p2 p2b p2e s3p s3pb s3z s3zb s3n s3nb vdd_stage VSS kenola_mdac
xsub3 o2n o2p vrefp_comp vrefn_comp p2e p1 VSS s3p s3pb s3z s3zb s3n s3nb HI3 LO3 vdd_comp VSS kenola_subadc
xmdac4 o3n o3p o4p o4n vrefp_stage vrefn_stage vcm_stage ib4 p1 p1b p1e s4p s4pb s4z s4zb s4n s4nb vdd_stage VSS kenola_mdac
xsub4 o3n o3p vrefp_comp vrefn_comp p1e p2 VSS s4p s4pb s4z s4zb s4n s4nb HI4 LO4 vdd_comp VSS kenola_subadc

* final flash
xflash o4n o4p vrefp_comp vrefn_comp vcm_comp p2e B2 B1 B0 vdd_comp VSS kenola_flash

* reference decoupling, 10 pF each
xcdrefp VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xcdrefn VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xcdcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* supply decoupling, about 40 pF
xcdvdd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

* wire load estimate, inter-stage routing
cwo1p o1p VSS 15f
cwo1n o1n VSS 15f
cwo2p o2p VSS 15f
cwo2n o2n VSS 15f
cwo3p o3p VSS 15f
cwo3n o3n VSS 15f
cwo4p o4p VSS 15f
cwo4n o4n VSS 15f
cwhp hp VSS 20f
cwhn hn VSS 20f
.ends kenola_adc
