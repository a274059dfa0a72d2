* supply and references
vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
vvcm vcms 0 {0.9 + 0}
rvcm vcms vcm 10
vvrefp vrefps 0 {0.9 + 0.125}
rvrefp vrefps vrefp 10
vvrefn vrefns 0 {0.9 - 0.125}
rvrefn vrefns vrefn 10

* phases, 20 ns period, 50 ohm and 100 ps edges; the stage samples on p1 and amplifies on p2
* for 9.5 ns, long enough to settle at every corner. p1 starts high so that the operating point
* is the sampling state. The first period is a preamble.
vp1 p1s 0 pulse({vdd} 0 9.65n 100p 100p 10.35n 20n)
rp1 p1s p1 50
vp1b p1bs 0 pulse(0 {vdd} 9.65n 100p 100p 10.35n 20n)
rp1b p1bs p1b 50
vp1e p1es 0 pulse({vdd} 0 9.5n 100p 100p 10.5n 20n)
rp1e p1es p1e 50
vp2 p2s 0 pulse(0 {vdd} 10.0n 100p 100p 9.55n 20n)
rp2 p2s p2 50
vp2b p2bs 0 pulse({vdd} 0 10.0n 100p 100p 9.55n 20n)
rp2b p2bs p2b 50
vp2e p2es 0 pulse(0 {vdd} 10.0n 100p 100p 9.4n 20n)
rp2e p2es p2e 50

* middle DAC level: SELZ follows p2 after the 100 ps decode and falls with it
vsz szs 0 pulse(0 {vdd} 10.1n 100p 100p 9.45n 20n)
rsz szs sz 50
vszb szbs 0 pulse({vdd} 0 10.1n 100p 100p 9.45n 20n)
rszb szbs szb 50
vhi hi 0 {vdd}
rhi hi ctlhi 50
rlo 0 ctllo 50

* input steps of 50 mV differential from -0.25 V to +0.25 V, one per period from 20 ns, changed while p1 is low
vinp inps 0 pwl(0 {0.9+0} 19.7n {0.9+0} 19.8n {0.9-0.125} 39.7n {0.9-0.125} 39.8n {0.9-0.1} 59.7n {0.9-0.1} 59.8n {0.9-0.075} 79.7n {0.9-0.075} 79.8n {0.9-0.05} 99.7n {0.9-0.05} 99.8n {0.9-0.025} 119.7n {0.9-0.025} 119.8n {0.9+0} 139.7n {0.9+0} 139.8n {0.9+0.025} 159.7n {0.9+0.025} 159.8n {0.9+0.05} 179.7n {0.9+0.05} 179.8n {0.9+0.075} 199.7n {0.9+0.075} 199.8n {0.9+0.1} 219.7n {0.9+0.1} 219.8n {0.9+0.125})
vinn inns 0 pwl(0 {0.9+0} 19.7n {0.9+0} 19.8n {0.9+0.125} 39.7n {0.9+0.125} 39.8n {0.9+0.1} 59.7n {0.9+0.1} 59.8n {0.9+0.075} 79.7n {0.9+0.075} 79.8n {0.9+0.05} 99.7n {0.9+0.05} 99.8n {0.9+0.025} 119.7n {0.9+0.025} 119.8n {0.9+0} 139.7n {0.9+0} 139.8n {0.9-0.025} 159.7n {0.9-0.025} 159.8n {0.9-0.05} 179.7n {0.9-0.05} 179.8n {0.9-0.075} 199.7n {0.9-0.075} 199.8n {0.9-0.1} 219.7n {0.9-0.1} 219.8n {0.9-0.125})
rinp inps inp 50
rinn inns inn 50

* stage under test, on a supply ammeter of its own
vdut vdd vdd_dut 0
xdut inp inn outp outn vrefp vrefn vcm ib0 p1 p1b p1e ctllo ctlhi sz szb ctllo ctlhi vdd_dut 0 kenola_mdac

* load: next stage sampling on p2, crossed, with its sub-ADC
xnext outn outp o2p o2n vrefp vrefn vcm ib1 p2 p2b p2e ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
co2p o2p 0 250f
co2n o2n 0 250f

.save v(outp) v(outn) i(vdut)

.control
set noaskquit
tran 10p 240n

* residue 9.2 ns into each amplify phase, just before the selects fall, from the second period on
let vod = v(outp) - v(outn)
let vin = vector(11)
let vres = vector(11)
let bad = 0
let k = 0
while k < 11
  let tk = k*20e-9 + 39.3e-9
  let vo = 1e99
  meas tran vo find vod at=$&tk
  if vo > 1e98
    let bad = bad + 1
  end
  let vres[k] = vo
  let vin[k] = -0.25 + 0.05*k
  let k = k + 1
end

* output common mode against the idle one at zero residue; ports only, so it runs on the extracted core
let vcmo = (v(outp) + v(outn))/2
let cmidle = 1e99
meas tran cmidle find vcmo at=139.3e-9
if cmidle > 1e98
  let bad = bad + 1
end
let cmshift = 0
let k = 0
while k < 11
  let tk = k*20e-9 + 39.3e-9
  let vc = 1e99
  meas tran vc find vcmo at=$&tk
  if vc > 1e98
    let bad = bad + 1
  end
  if abs(vc - cmidle) > cmshift
    let cmshift = abs(vc - cmidle)
  end
  let k = k + 1
end

* supply current of the stage under test over the eleven periods after the preamble
meas tran idut avg i(vdut) from=20n to=240n
let idutma = idut*1e3

* straight-line fit of residue against input; deviation in % of the 1 V full scale
if bad = 0
  let mx = mean(vin)
  let my = mean(vres)
  let slope = mean((vin - mx)*(vres - my))/mean((vin - mx)*(vin - mx))
  let gain = abs(slope)
  let dmax = maximum(abs(vres - (my + slope*(vin - mx))))*100
  echo "gain = $&gain"
  echo "max_dev_pct = $&dmax"
  let cmmv = cmshift*1000
  echo "cm_out_v = $&cmidle"
  echo "cm_shift_mv = $&cmmv"
  echo "stage_supply_ma = $&idutma"
else
  echo "mdac_gain: $&bad measures failed, no figure"
end
.endc
