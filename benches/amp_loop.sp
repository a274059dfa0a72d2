Kenola residue amplifier, local loop phase margin from the closed-loop step response at X

* The local loop is never broken, so the bench runs on an extracted core as well. A 5 uA current
* step is injected at Xp and Xn, in common mode at 2 ns and then differentially at 11 ns, and the
* closed loop at X rings as a damped band-pass. The ratio r of the first undershoot to the first
* peak, both taken from the line through the levels 5 and 8.9 ns after the step, gives zeta from
* r = exp(-pi zeta/sqrt(1 - zeta^2)), and the phase margin of the equivalent two-pole loop is
* atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). A response with no undershoot has zeta of at
* least 1, and its margin is printed as the 76.3 deg of zeta = 1, a lower bound, but only where
* the response has settled: an undershoot as large as the peak, or a ripple in the last 2 ns of a
* window above a tenth of the peak, prints 0 deg.
* The steps are made at zero residue and again with plate B held at full scale (0.125 V a side),
* where one side's M5 runs at about 60 % of its standing current; the margin is the least of the four.
* The ratio of the closed-loop ac response's -3 dB points read 6 to 7 deg above the broken loop in
* common mode, where this reading agrees within 4 deg (make loop-check).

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

* plate B floats in amplify; 1 Gohm to vcmi, or to vcmi +/- vfs/2 for the full-scale case, only
* defines its operating point
vfs fs 0 0
bdefp defp 0 v = v(xdut.vcmi) + v(fs)/2
bdefn defn 0 v = v(xdut.vcmi) - v(fs)/2
rdefp xdut.bp defp 1e9
rdefn xdut.bn defn 1e9

* 1 uF on the cmfb's node A holds Ic still over the 20 ns, so the common-mode step reads the local
* loop alone; the cmfb's own margin is cmfb_loop's row, and its operating point is unchanged
cfreeze xdut.xcmfb.a 0 1u

* current steps at X: common mode at 2 ns, differential at 11 ns
istepp 0 xdut.xamp.xp pwl(0 0 2n 0 2.01n 5u 11n 5u 11.01n 10u)
istepn 0 xdut.xamp.xn pwl(0 0 2n 0 2.01n 5u 11n 5u 11.01n 0)

.save v(xdut.xamp.xp) v(xdut.xamp.xn)

.control
set noaskquit
let pms = vector(4)
let ratios = vector(4)
let failed = 0
let case = 0
while case < 2
  if case = 1
    alter vfs dc = 0.25
  end
  tran 2p 20n
  let xcm = (v(xdut.xamp.xp) + v(xdut.xamp.xn))/2
  let xdm = v(xdut.xamp.xp) - v(xdut.xamp.xn)

  * each response is taken against the straight line through its levels 5 and 8.9 ns after the
  * step, which leaves out any slow drift once the local loop has settled
  let ca = 1e99
  let cf = 1e99
  let da = 1e99
  let df = 1e99
  meas tran ca find xcm at=7n
  meas tran cf find xcm at=10.9n
  meas tran da find xdm at=16n
  meas tran df find xdm at=19.9n
  let cslope = (cf - ca)/3.9e-9
  let dslope = (df - da)/3.9e-9
  let cdev = xcm - cf - cslope*(time - 10.9e-9)
  let ddev = xdm - df - dslope*(time - 19.9e-9)
  let chi = 1e99
  let clo = 1e99
  let cpp = 1e99
  let dhi = 1e99
  let dlo = 1e99
  let dpp = 1e99
  meas tran chi max cdev from=2n to=10.9n
  meas tran clo min cdev from=2n to=10.9n
  meas tran cpp pp cdev from=8.9n to=10.9n
  meas tran dhi max ddev from=11n to=19.9n
  meas tran dlo min ddev from=11n to=19.9n
  meas tran dpp pp ddev from=17.9n to=19.9n
  if ca > 1e98
    let failed = 1
  end
  if da > 1e98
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
  if df > 1e98
    let failed = 1
  end
  if dhi > 1e98
    let failed = 1
  end
  if dlo > 1e98
    let failed = 1
  end
  if dpp > 1e98
    let failed = 1
  end

  * both steps rise, so the peak lies above the final level and the undershoot below it
  let ratios[2*case] = -clo/chi
  let ratios[2*case + 1] = -dlo/dhi
  let ripples = vector(2)
  let ripples[0] = cpp/chi
  let ripples[1] = dpp/dhi
  let k = 0
  while k < 2
    let r = ratios[2*case + k]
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
    let pms[2*case + k] = pm
    let k = k + 1
  end
  let case = case + 1
end

if failed = 0
  let pmc = pms[0]
  let pmd = pms[1]
  let pmcf = pms[2]
  let pmdf = pms[3]
  let rc = ratios[0]
  let rd = ratios[1]
  let pmin = minimum(pms)
  echo "undershoot_cm = $&rc"
  echo "undershoot_diff = $&rd"
  echo "pm_diff_deg = $&pmd"
  echo "pm_cm_deg = $&pmc"
  echo "pm_diff_full_scale_deg = $&pmdf"
  echo "pm_cm_full_scale_deg = $&pmcf"
  echo "phase_margin_deg = $&pmin"
else
  echo "amp_loop: a measure of the step at X failed, no figure"
end
.endc

.end
