Kenola stage-1 residue settling, 4 ns after PA rises, against the final value

* Four copies of sampler, stage 1 and its load run side by side. Copies a and b amplify for the
* normal 4.55 ns, copies c and d for 23 ns to give the final value. Copies a and c take +0.5 V
* differential with SELP, copies b and d take -0.5 V with SELN, so the residue reaches -0.5 V and
* +0.5 V, the full scale of both signs.
*
* Sequence: the sampler tracks until p1e falls at 1.8 ns and holds from 2.2 ns; stage 1 is reset
* (SELZ and PSE) until 2 ns, samples H from 2.2 ns (PSE falls at 6.5 ns, PS at 6.65 ns); PA rises
* at 7 ns and the select 100 ps later. The next stage sits in reset until 6.65 ns, then samples
* on PA with its sub-ADC in reset.

.include cells/kenola_subadc.spice

* supply and references
vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
vvcm vcms 0 {0.9 + 0}
rvcm vcms vcm 10
vvrefp vrefps 0 {0.9 + 0.125}
rvrefp vrefps vrefp 10
vvrefn vrefns 0 {0.9 - 0.125}
rvrefn vrefns vrefn 10

* bias, one network for the four stages under test and one for their loads
iiref1 0 iref1 20u
riref1 iref1 0 1meg
xbias1 iref1 iba ibb ibc ibd vdd 0 kenola_bias
iiref2 0 iref2 20u
riref2 iref2 0 1meg
xbias2 iref2 ila ilb ilc ild vdd 0 kenola_bias

* inputs, 50 ohm a side
vipp ipps 0 {0.9 + 0.25}
ripp ipps ipp 50
vipn ipns 0 {0.9 - 0.25}
ripn ipns ipn 50
vimp imps 0 {0.9 - 0.25}
rimp imps imp 50
vimn imns 0 {0.9 + 0.25}
rimn imns imn 50

* sampler phases
vs1 s1s 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0)
rs1 s1s s1 50
vs1b s1bs 0 pwl(0 0 1.95n 0 2.05n {vdd})
rs1b s1bs s1b 50
vs1e s1es 0 pwl(0 {vdd} 1.8n {vdd} 1.9n 0)
rs1e s1es s1e 50
vs2 s2s 0 pwl(0 0 2.2n 0 2.3n {vdd})
rs2 s2s s2 50

* stage 1: reset, sampling, amplify (normal and stretched)
vrz rzs 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0)
rrz rzs rz 50
vrzb rzbs 0 pwl(0 0 1.95n 0 2.05n {vdd})
rrzb rzbs rzb 50
vps pss 0 pwl(0 0 2.2n 0 2.3n {vdd} 6.65n {vdd} 6.75n 0)
rps pss ps 50
vpsb psbs 0 pwl(0 {vdd} 2.2n {vdd} 2.3n 0 6.65n 0 6.75n {vdd})
rpsb psbs psb 50
vpse pses 0 pwl(0 {vdd} 6.5n {vdd} 6.6n 0)
rpse pses pse 50
vsel sels 0 pwl(0 0 7.1n 0 7.2n {vdd} 11.55n {vdd} 11.65n 0)
rsel sels sel 50
vselb selbs 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 11.55n 0 11.65n {vdd})
rselb selbs selb 50
vsell sells 0 pwl(0 0 7.1n 0 7.2n {vdd} 29.9n {vdd} 30n 0)
rsell sells sell 50
vsellb sellbs 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 29.9n 0 30n {vdd})
rsellb sellbs sellb 50

* next stage: reset until stage 1 stops sampling, then samples on PA
vlz lzs 0 pwl(0 {vdd} 6.65n {vdd} 6.75n 0)
rlz lzs lz 50
vlzb lzbs 0 pwl(0 0 6.65n 0 6.75n {vdd})
rlzb lzbs lzb 50
vpa pas 0 pwl(0 0 7.0n 0 7.1n {vdd} 11.55n {vdd} 11.65n 0)
rpa pas pa 50
vpab pabs 0 pwl(0 {vdd} 7.0n {vdd} 7.1n 0 11.55n 0 11.65n {vdd})
rpab pabs pab 50
vlpe lpes 0 pwl(0 {vdd} 6.5n {vdd} 6.6n 0 7.0n 0 7.1n {vdd} 11.4n {vdd} 11.5n 0)
rlpe lpes lpe 50
vpal pals 0 pwl(0 0 7.0n 0 7.1n {vdd} 29.9n {vdd} 30n 0)
rpal pals pal 50
vpalb palbs 0 pwl(0 {vdd} 7.0n {vdd} 7.1n 0 29.9n 0 30n {vdd})
rpalb palbs palb 50
vlpel lpels 0 pwl(0 {vdd} 6.5n {vdd} 6.6n 0 7.0n 0 7.1n {vdd} 29.75n {vdd} 29.85n 0)
rlpel lpels lpel 50
vhi hi 0 {vdd}
rhi hi ctlhi 50
rlo 0 ctllo 50

* copy a: +0.5 V, SELP, normal amplify phase
xsma ipp ipn hap han s1 s1b s1e s2 vdd 0 kenola_sampler
xsa hap han oap oan vrefp vrefn vcm iba ps psb pse sel selb rz rzb ctllo ctlhi vdd 0 kenola_mdac
xla oan oap lap lan vrefp vrefn vcm ila pa pab lpe ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac
xca oan oap vrefp vrefn lpe ctllo 0 a1 a2 a3 a4 a5 a6 a7 a8 vdd 0 kenola_subadc

* copy b: -0.5 V, SELN, normal amplify phase
xsmb imp imn hbp hbn s1 s1b s1e s2 vdd 0 kenola_sampler
xsb hbp hbn obp obn vrefp vrefn vcm ibb ps psb pse ctllo ctlhi rz rzb sel selb vdd 0 kenola_mdac
xlb obn obp lbp lbn vrefp vrefn vcm ilb pa pab lpe ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac
xcb obn obp vrefp vrefn lpe ctllo 0 b1 b2 b3 b4 b5 b6 b7 b8 vdd 0 kenola_subadc

* copy c: +0.5 V, SELP, stretched amplify phase
xsmc ipp ipn hcp hcn s1 s1b s1e s2 vdd 0 kenola_sampler
xsc hcp hcn ocp ocn vrefp vrefn vcm ibc ps psb pse sell sellb rz rzb ctllo ctlhi vdd 0 kenola_mdac
xlc ocn ocp lcp lcn vrefp vrefn vcm ilc pal palb lpel ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac
xcc ocn ocp vrefp vrefn lpel ctllo 0 c1 c2 c3 c4 c5 c6 c7 c8 vdd 0 kenola_subadc

* copy d: -0.5 V, SELN, stretched amplify phase
xsmd imp imn hdp hdn s1 s1b s1e s2 vdd 0 kenola_sampler
xsd hdp hdn odp odn vrefp vrefn vcm ibd ps psb pse ctllo ctlhi rz rzb sell sellb vdd 0 kenola_mdac
xld odn odp ldp ldn vrefp vrefn vcm ild pal palb lpel ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac
xcd odn odp vrefp vrefn lpel ctllo 0 d1 d2 d3 d4 d5 d6 d7 d8 vdd 0 kenola_subadc

* next-stage outputs
clap lap 0 250f
clan lan 0 250f
clbp lbp 0 250f
clbn lbn 0 250f
clcp lcp 0 250f
clcn lcn 0 250f
cldp ldp 0 250f
cldn ldn 0 250f

.save v(oap) v(oan) v(obp) v(obn) v(ocp) v(ocn) v(odp) v(odn)

.control
set noaskquit
tran 10p 30n

* PA rises at 7 ns: the residue at 11 ns against the stretched copy at 29.5 ns
let va = v(oap) - v(oan)
let vb = v(obp) - v(obn)
let vc = v(ocp) - v(ocn)
let vd = v(odp) - v(odn)

* residue waveforms for the datasheet's settling plot
set wr_singlescale
set wr_vecnames
wrdata settle.txt va vb vc vd
let ra = 1e99
let rb = 1e99
let rc = 1e99
let rd = 1e99
meas tran ra find va at=11n
meas tran rb find vb at=11n
meas tran rc find vc at=29.5n
meas tran rd find vd at=29.5n
let ok = 1
if ra > 1e98
  let ok = 0
end
if rb > 1e98
  let ok = 0
end
if rc > 1e98
  let ok = 0
end
if rd > 1e98
  let ok = 0
end
if ok = 1
  let eneg = 100*abs(ra - rc)/abs(rc)
  let epos = 100*abs(rb - rd)/abs(rd)
  let ew = eneg
  if epos > eneg
    let ew = epos
  end
  echo "final_neg_v = $&rc"
  echo "final_pos_v = $&rd"
  echo "error_neg_pct = $&eneg"
  echo "error_pos_pct = $&epos"
  echo "error_pct = $&ew"
else
  echo "mdac_settle: a measure failed, no figure"
end
.endc

.end
