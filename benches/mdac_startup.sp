Kenola stage and bias start-up from a supply and IREF ramp

* Every node starts at 0 V (uic); VDD and IREF rise together in 1 us. The references are
* external and already present. The stage sits in sampling with its inputs on VCM, the
* control lines following VDD. settle_us is counted from the end of the ramp until the
* output common mode and the bias nodes stay within 5 mV of their values at 9 us.

.include cells/kenola_subadc.spice

* supply and bias current ramp
vvdd vdds 0 pwl(0 0 1u {vdd})
rvdd vdds vdd 0.5
iiref 0 iref pwl(0 0 1u 20u)
riref iref 0 1meg
xbias iref ib0 ib1 ib2 ib3 vdd 0 kenola_bias

* references
vvcm vcms 0 {0.9 + 0}
rvcm vcms vcm 10
vvrefp vrefps 0 {0.9 + 0.125}
rvrefp vrefps vrefp 10
vvrefn vrefns 0 {0.9 - 0.125}
rvrefn vrefns vrefn 10

* control lines high with the supply, through 50 ohm
vhi his 0 pwl(0 0 1u {vdd})
rhi his ctlhi 50
rlo 0 ctllo 50
rinp vcm inp 50
rinn vcm inn 50
xdut inp inn outp outn vrefp vrefn vcm ib0 ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac

* load: next stage sampling, crossed, with its sub-ADC in reset
xnext outn outp o2p o2n vrefp vrefn vcm ib1 ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
xsubn outn outp vrefp vrefn ctlhi ctllo 0 nsp nspb nsz nszb nsn nsnb nhi nlo vdd 0 kenola_subadc
co2p o2p 0 250f
co2n o2n 0 250f

.ic v(outp)=0 v(outn)=0
.save v(outp) v(outn) v(ib0) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbpc) v(xdut.vcmi) v(xdut.xamp.xp) v(xdut.xamp.xn)

.control
set noaskquit
tran 2n 9u uic
let ocm = (v(outp) + v(outn))/2
let tm = time
let n = length(tm)
let tlast = 0
let alive = 1

* the stage must have reached its operating point, not a dead state
if abs(ocm[n-1] - 0.9) > 0.1
  let alive = 0
end
if v(xdut.vbn)[n-1] < 0.3
  let alive = 0
end

foreach node ocm v(ib0) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbpc) v(xdut.vcmi) v(xdut.xamp.xp) v(xdut.xamp.xn)
  let w = $node
  let fin = w[n-1]
  let k = n - 1
  while k > 0
    if abs(w[k] - fin) > 5e-3
      if tm[k] > tlast
        let tlast = tm[k]
      end
      break
    end
    let k = k - 1
  end
end

if alive = 1
  let su = (tlast - 1e-6)*1e6
  if su < 0
    let su = 0
  end
  let ocmf = ocm[n-1]
  echo "final_out_cm_v = $&ocmf"
  echo "settle_us = $&su"
else
  echo "mdac_startup: the stage did not reach its operating point, no figure"
end
.endc

.end
