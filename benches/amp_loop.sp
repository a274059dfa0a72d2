Kenola residue amplifier, local loop phase margin from the closed-loop response at X

* The local loop is never broken. A small current is injected at Xp and Xn, differentially and
* then in common mode, and the transimpedance at X is read. Around its resonance the closed loop
* behaves as a second-order band-pass, K s / (s^2 + 2 zeta w0 s + w0^2), whose -3 dB points f1
* and f2 satisfy f2 - f1 = 2 zeta f0 and f1 f2 = f0^2. So zeta = (f2 - f1) / (2 sqrt(f1 f2)),
* and the phase margin of the equivalent two-pole loop is
* atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).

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

* plate B floats in amplify; 1 Gohm to vcmi only defines its operating point (far above 1/(2 pi f Cs) at 100 kHz)
rdefp xdut.bp xdut.vcmi 1e9
rdefn xdut.bn xdut.vcmi 1e9

* test currents at X
iinjp 0 xdut.xamp.xp dc 0 ac 1
iinjn 0 xdut.xamp.xn dc 0 ac 1 180

.control
set noaskquit
let pmlist = vector(2)
let okay = 0
let mode = 0
while mode < 2
  if mode = 1
    alter @iinjn[acphase] = 0
  end
  ac dec 60 1e5 1e11
  let z = vm(xdut.xamp.xp)
  let f = real(frequency)
  let n = length(z)
  let zpk = 0
  let ipk = 0
  let k = 0
  while k < n
    if z[k] > zpk
      let zpk = z[k]
      let ipk = k
    end
    let k = k + 1
  end
  let zth = zpk/sqrt(2)
  let f1 = 0
  let k = ipk
  while k > 0
    if z[k-1] < zth
      let f1 = exp(ln(f[k-1]) + (ln(zth) - ln(z[k-1]))*(ln(f[k]) - ln(f[k-1]))/(ln(z[k]) - ln(z[k-1])))
      break
    end
    let k = k - 1
  end
  let f2 = 0
  let k = ipk
  while k < n - 1
    if z[k+1] < zth
      let f2 = exp(ln(f[k]) + (ln(zth) - ln(z[k]))*(ln(f[k+1]) - ln(f[k]))/(ln(z[k+1]) - ln(z[k])))
      break
    end
    let k = k + 1
  end
  if f1 > 0
    if f2 > 0
      let zeta = (f2 - f1)/(2*sqrt(f1*f2))
      let pmlist[mode] = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
      let okay = okay + 1
    end
  end
  let mode = mode + 1
end

* print only when both responses showed a resonance with two -3 dB points
if okay = 2
  let pmd = pmlist[0]
  let pmc = pmlist[1]
  let pmin = pmd
  if pmc < pmd
    let pmin = pmc
  end
  echo "pm_diff_deg = $&pmd"
  echo "pm_cm_deg = $&pmc"
  echo "phase_margin_deg = $&pmin"
else
  echo "amp_loop: no resonance found at X, no figure"
end
.endc

.end
