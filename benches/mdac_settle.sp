Kenola stage-1 residue settling, 4 ns after PA rises, against the final value

* Four copies of stage 1 with its load run side by side. Copies a and b amplify for the normal
* 4.55 ns, copies c and d for 20 ns to give the final value. Copies a and c take +0.5 V
* differential with SELP, copies b and d take -0.5 V with SELN, so the residue reaches
* -0.5 V and +0.5 V, the full scale of both signs. Every copy samples first, so the operating
* point is the sampling state.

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

* sampler stand-in until kenola_sampler exists: a 50 ohm source with a 2 pF hold capacitor a side
vhpp hpps 0 {0.9 + 0.25}
vhpn hpns 0 {0.9 - 0.25}
rhpp hpps hpp 50
rhpn hpns hpn 50
chpp hpp 0 2p
chpn hpn 0 2p
vhmp hmps 0 {0.9 - 0.25}
vhmn hmns 0 {0.9 + 0.25}
rhmp hmps hmp 50
rhmn hmns hmn 50
chmp hmp 0 2p
chmn hmn 0 2p

* sampling phases (ps, psb, pse) start high; PA rises at 5 ns; selects follow 100 ps later.
* Before they sample, the next stages sit in reset (SELZ and PSE high), so their Cs starts empty.
vps pss 0 pulse({vdd} 0 4.65n 100p 100p 30n 40n)
rps pss ps 50
vpsb psbs 0 pulse(0 {vdd} 4.65n 100p 100p 30n 40n)
rpsb psbs psb 50
vpse pses 0 pulse({vdd} 0 4.5n 100p 100p 30n 40n)
rpse pses pse 50
vpa pas 0 pulse(0 {vdd} 5.0n 100p 100p 4.55n 40n)
rpa pas pa 50
vpab pabs 0 pulse({vdd} 0 5.0n 100p 100p 4.55n 40n)
rpab pabs pab 50
vsel sels 0 pulse(0 {vdd} 5.1n 100p 100p 4.45n 40n)
rsel sels sel 50
vselb selbs 0 pulse({vdd} 0 5.1n 100p 100p 4.45n 40n)
rselb selbs selb 50
vpal pals 0 pulse(0 {vdd} 5.0n 100p 100p 20n 40n)
rpal pals pal 50
vpalb palbs 0 pulse({vdd} 0 5.0n 100p 100p 20n 40n)
rpalb palbs palb 50
vsell sells 0 pulse(0 {vdd} 5.1n 100p 100p 19.9n 40n)
rsell sells sell 50
vsellb sellbs 0 pulse({vdd} 0 5.1n 100p 100p 19.9n 40n)
rsellb sellbs sellb 50
vlpe lpes 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0 5.0n 0 5.1n {vdd} 9.4n {vdd} 9.5n 0)
rlpe lpes lpe 50
vlpel lpels 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0 5.0n 0 5.1n {vdd} 24.85n {vdd} 24.95n 0)
rlpel lpels lpel 50
vlz lzs 0 pulse({vdd} 0 4.65n 100p 100p 30n 40n)
rlz lzs lz 50
vlzb lzbs 0 pulse(0 {vdd} 4.65n 100p 100p 30n 40n)
rlzb lzbs lzb 50
vhi hi 0 {vdd}
rhi hi ctlhi 50
rlo 0 ctllo 50

* copy a: +0.5 V, SELP, normal amplify phase
xsa hpp hpn oap oan vrefp vrefn vcm iba ps psb pse sel selb ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
xla oan oap lap lan vrefp vrefn vcm ila pa pab lpe ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac
* copy b: -0.5 V, SELN, normal amplify phase
xsb hmp hmn obp obn vrefp vrefn vcm ibb ps psb pse ctllo ctlhi ctllo ctlhi sel selb vdd 0 kenola_mdac
xlb obn obp lbp lbn vrefp vrefn vcm ilb pa pab lpe ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac
* copy c: +0.5 V, SELP, stretched amplify phase
xsc hpp hpn ocp ocn vrefp vrefn vcm ibc ps psb pse sell sellb ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
xlc ocn ocp lcp lcn vrefp vrefn vcm ilc pal palb lpel ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac
* copy d: -0.5 V, SELN, stretched amplify phase
xsd hmp hmn odp odn vrefp vrefn vcm ibd ps psb pse ctllo ctlhi ctllo ctlhi sell sellb vdd 0 kenola_mdac
xld odn odp ldp ldn vrefp vrefn vcm ild pal palb lpel ctllo ctlhi lz lzb ctllo ctlhi vdd 0 kenola_mdac

* two comparator inputs a side on each residue (sub-ADC not yet available), next-stage outputs
ccap oap 0 20f
ccan oan 0 20f
ccbp obp 0 20f
ccbn obn 0 20f
cccp ocp 0 20f
cccn ocn 0 20f
ccdp odp 0 20f
ccdn odn 0 20f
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
tran 10p 25.5n

* PA rises at 5 ns: the residue at 9 ns against the stretched copy at 24.5 ns
let va = v(oap) - v(oan)
let vb = v(obp) - v(obn)
let vc = v(ocp) - v(ocn)
let vd = v(odp) - v(odn)
let ra = 1e99
let rb = 1e99
let rc = 1e99
let rd = 1e99
meas tran ra find va at=9n
meas tran rb find vb at=9n
meas tran rc find vc at=24.5n
meas tran rd find vd at=24.5n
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
