Kenola model, settling of each whole stage from PA rising, as mdac_settle takes stage 1

* kenola.model fills the @...@ fields. each stage samples a fixed input, then its dac switches
* move plate A while plate B floats, and the output charges the next stage's plate A and sub-ADC
* as in the converter. the amplify phase is stretched to 14 ns for the final value.
.include @header@
.include @netlist@
.include @root@/cells/kenola_subadc.spice
.include @root@/cells/kenola_flash.spice

.param kref = 0.955
.param vin = 0.45

* supply, references, common mode
vsup sup 0 {vdd}
rsup sup vdd 0.5
vrefp refp_s 0 {0.9 + 0.125*kref}
rrefp refp_s refp 10
vrefn refn_s 0 {0.9 - 0.125*kref}
rrefn refn_s refn 10
vcm cm_s 0 {0.9 + 0}
rcm cm_s cm 10

* one bias network for the stages under test and one for their loads, as in mdac_settle
iiref1 0 iref1 20u
riref1 iref1 0 1meg
xbias1 iref1 ib1 ib2 ib3 ib4 vdd 0 kenola_bias
iiref2 0 iref2 20u
riref2 iref2 0 1meg
xbias2 iref2 il1 il2 il3 il4 vdd 0 kenola_bias

* inputs, 50 ohm a side; stages 1 and 3 take +vin with SELP, 2 and 4 take -vin with SELN, so the
* shared references see little of the four steps
vip ips 0 {0.9 + vin/2}
rip ips ip 50
vin ins 0 {0.9 - vin/2}
rin ins in 50

* stage phases, mdac_settle's less 4 ns: PSE falls at 2.5 ns, PS at 2.65 ns, PA rises at 3 ns
* and the select 100 ps later
vps pss 0 pwl(0 {vdd} 2.65n {vdd} 2.75n 0)
rps pss ps 50
vpsb psbs 0 pwl(0 0 2.65n 0 2.75n {vdd})
rpsb psbs psb 50
vpse pses 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
rpse pses pse 50
vsel sels 0 pwl(0 0 3.1n 0 3.2n {vdd})
rsel sels sel 50
vselb selbs 0 pwl(0 {vdd} 3.1n {vdd} 3.2n 0)
rselb selbs selb 50

* next stage: reset until the stage stops sampling, then samples on PA
vlz lzs 0 pwl(0 {vdd} 2.65n {vdd} 2.75n 0)
rlz lzs lz 50
vlzb lzbs 0 pwl(0 0 2.65n 0 2.75n {vdd})
rlzb lzbs lzb 50
vpa pas 0 pwl(0 0 3.0n 0 3.1n {vdd})
rpa pas pa 50
vpab pabs 0 pwl(0 {vdd} 3.0n {vdd} 3.1n 0)
rpab pabs pab 50
vlpe lpes 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0 3.0n 0 3.1n {vdd})
rlpe lpes lpe 50
vhi hi 0 {vdd}
rhi hi ctlhi 50
rlo 0 ctllo 50

* stages under test
xs1 ip in o1p o1n refp refn cm ib1 ps psb pse sel selb ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
xs2 in ip o2p o2n refp refn cm ib2 ps psb pse ctllo ctlhi ctllo ctlhi sel selb vdd 0 kenola_mdac
xs3 ip in o3p o3n refp refn cm ib3 ps psb pse sel selb ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
xs4 in ip o4p o4n refp refn cm ib4 ps psb pse ctllo ctlhi ctllo ctlhi sel selb vdd 0 kenola_mdac

* next stages and their sub-ADCs, crossed as in the converter
xl1 o1n o1p l1p l1n refp refn cm il1 pa pab lpe ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac
xl2 o2n o2p l2p l2n refp refn cm il2 pa pab lpe ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac
xl3 o3n o3p l3p l3n refp refn cm il3 pa pab lpe ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac
xc1 o1n o1p refp refn lpe ctllo 0 a1 a2 a3 a4 a5 a6 a7 a8 vdd 0 kenola_subadc
xc2 o2n o2p refp refn lpe ctllo 0 b1 b2 b3 b4 b5 b6 b7 b8 vdd 0 kenola_subadc
xc3 o3n o3p refp refn lpe ctllo 0 c1 c2 c3 c4 c5 c6 c7 c8 vdd 0 kenola_subadc
cl1p l1p 0 250f
cl1n l1n 0 250f
cl2p l2p 0 250f
cl2n l2n 0 250f
cl3p l3p 0 250f
cl3n l3n 0 250f

* stage 4 drives the flash, whose comparators stay in reset through the amplify phase
xf4 o4n o4p refp refn cm ctlhi f2 f1 f0 vdd 0 kenola_flash
cf2 f2 0 10f
cf1 f1 0 10f
cf0 f0 0 10f

.save v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n)

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 17.1n 0 50p
wrdata @dir@/model_settle.txt v(o1p)-v(o1n) v(o2p)-v(o2n) v(o3p)-v(o3n) v(o4p)-v(o4n)
rusage time
.endc
.end
