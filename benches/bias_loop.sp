Kenola stage bias loops, margins of the arm replica's error amplifier and of the CMFB from closed-loop steps

* Neither loop is broken, so the bench runs on an extracted core as well. A 1 uA current step
* into the replica's node Q at 0.1 us, and a 2 uA step into the string centre XC at 1.1 us, each
* ring through their loop as a damped band-pass. The ratio r of the first undershoot to the first
* peak, from the level 0.95 us after the step, gives zeta from r = exp(-pi zeta/sqrt(1 - zeta^2))
* and the margin of the equivalent two-pole loop, atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
* No undershoot prints 76.3 deg, a lower bound, only where the response has settled; an undershoot
* as large as the peak, or a ripple in the last 0.2 us above a tenth of the peak, prints 0 deg.
* The CMFB is read at the output common mode, the replica at Q.

.include cells/kenola_subadc.spice

* supply, references and bias
vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
vvcm vcms 0 {0.9 + 0}
rvcm vcms vcm 10
vvrefp vrefps 0 {0.9 + 0.125}
rvrefp vrefps vrefp 10
vvrefn vrefns 0 {0.9 - 0.125}
rvrefn vrefns vrefn 10
iiref 0 iref 20u
riref iref 0 1meg
xbias iref ib0 ib1 ib2 ib3 vdd 0 kenola_bias

* stage held in amplify with the middle DAC level; control lines through 50 ohm
vhi hi 0 {vdd}
rhi hi ctlhi 50
rlo 0 ctllo 50
xdut inp inn outp outn vrefp vrefn vcm ib0 ctllo ctlhi ctllo ctllo ctlhi ctlhi ctllo ctllo ctlhi vdd 0 kenola_mdac

* previous stage output, parked at the common mode
rinp vcm inp 50
rinn vcm inn 50

* load: next stage sampling, crossed, with its sub-ADC in reset
xnext outn outp o2p o2n vrefp vrefn vcm ib1 ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
xsubn outn outp vrefp vrefn ctlhi ctllo 0 nsp nspb nsz nszb nsn nsnb nhi nlo vdd 0 kenola_subadc
co2p o2p 0 250f
co2n o2n 0 250f

* plate B floats in amplify; 1 Gohm to vcmi only defines its operating point
rdefp xdut.bp xdut.vcmi 1e9
rdefn xdut.bn xdut.vcmi 1e9

* current steps at Q and at XC
istepq 0 xdut.xbias.q pwl(0 0 0.1u 0 0.101u 1u)
istepc 0 xdut.xc pwl(0 0 1.1u 0 1.101u 2u)

.save v(xdut.xbias.q) v(outp) v(outn)

.control
set noaskquit
tran 0.2n 2.05u
let ocm = (v(outp) + v(outn))/2
let q = v(xdut.xbias.q)
let qf = 1e99
let qhi = 1e99
let qlo = 1e99
let qpp = 1e99
let cf = 1e99
let chi = 1e99
let clo = 1e99
let cpp = 1e99
let qref = 1e99
let cref = 1e99
meas tran qref find q at=0.099u
meas tran qf find q at=1.05u
meas tran qhi max q from=0.1u to=1.05u
meas tran qlo min q from=0.1u to=1.05u
meas tran qpp pp q from=0.85u to=1.05u
meas tran cref find ocm at=1.099u
meas tran cf find ocm at=2.05u
meas tran chi max ocm from=1.1u to=2.05u
meas tran clo min ocm from=1.1u to=2.05u
meas tran cpp pp ocm from=1.85u to=2.05u
let failed = 0
if qf > 1e98
  let failed = 1
end
if qhi > 1e98
  let failed = 1
end
if qlo > 1e98
  let failed = 1
end
if qpp > 1e98
  let failed = 1
end
if cf > 1e98
  let failed = 1
end
if chi > 1e98
  let failed = 1
end
if clo > 1e98
  let failed = 1
end
if cpp > 1e98
  let failed = 1
end

* a current into Q raises it, and a current into XC lowers the output common mode
let ratios = vector(2)
let ripples = vector(2)
let ratios[0] = (qf - qlo)/(qhi - qf)
let ripples[0] = qpp/(qhi - qf)
let ratios[1] = (chi - cf)/(cf - clo)
let ripples[1] = cpp/(cf - clo)
let pms = vector(2)
let k = 0
while k < 2
  let r = ratios[k]
  let pm = 0
  if ripples[k] lt 0.1
    if r le 0
      let pm = 76.3
    end
    if r gt 0
      if r lt 1
        let zeta = -ln(r)/sqrt(pi^2 + ln(r)^2)
        let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
      end
    end
  end
  let pms[k] = pm
  let k = k + 1
end

if failed = 0
  let pmq = pms[0]
  let pmc = pms[1]
  let rq = ratios[0]
  let rc = ratios[1]
  let dq = (qhi - qref)*1000
  let dc = (cref - clo)*1000
  echo "replica_undershoot = $&rq"
  echo "replica_peak_mv = $&dq"
  echo "replica_pm_deg = $&pmq"
  echo "cmfb_undershoot = $&rc"
  echo "cmfb_peak_mv = $&dc"
  echo "cmfb_step_pm_deg = $&pmc"
else
  echo "bias_loop: a measure of a step failed, no figure"
end
.endc

.end
