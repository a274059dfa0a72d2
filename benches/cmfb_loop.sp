Kenola common-mode feedback loop phase margin from the closed-loop response at the output common mode

* The loop is never broken. A small signal on the VCM reference reaches the output common mode
* through the closed CMFB loop, H(s) = H0 w0^2 / (s^2 + 2 zeta w0 s + w0^2) for a second-order
* loop. At w0 the phase of H is -90 deg and |H(w0)| = H0 / (2 zeta), so zeta = H0 / (2 |H(w0)|).
* The phase margin of the equivalent two-pole loop is atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
* The stage samples with its inputs parked on a separate 0.9 V source, so VCM reaches the output
* only through the CMFB (and, far weaker, through the VCMI replica).

.include cells/kenola_subadc.spice

* supply, references and bias
vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
vvcm vcms 0 dc {0.9 + 0} ac 1
rvcm vcms vcm 10
vvrefp vrefps 0 {0.9 + 0.125}
rvrefp vrefps vrefp 10
vvrefn vrefns 0 {0.9 - 0.125}
rvrefn vrefns vrefn 10
iiref 0 iref 20u
riref iref 0 1meg
xbias iref ib0 ib1 ib2 ib3 vdd 0 kenola_bias

* stage held in sampling; control lines through 50 ohm
vhi hi 0 {vdd}
rhi hi ctlhi 50
rlo 0 ctllo 50
vpark park 0 {0.9 + 0}
rinp park inp 50
rinn park inn 50
xdut inp inn outp outn vrefp vrefn vcm ib0 ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac

* load: next stage sampling, crossed, with its sub-ADC in reset
xnext outn outp o2p o2n vrefp vrefn vcm ib1 ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
xsubn outn outp vrefp vrefn ctlhi ctllo 0 nsp nspb nsz nszb nsn nsnb nhi nlo vdd 0 kenola_subadc
co2p o2p 0 250f
co2n o2n 0 250f

.control
set noaskquit
op
let ocm = (v(outp) + v(outn))/2
echo "out_cm_v = $&ocm"
ac dec 60 1e4 1e11
let h = (v(outp) + v(outn))/2
let hm = mag(h)
let hp = 180/pi*cph(h)
let f = real(frequency)
let n = length(hm)
let h0 = hm[0]
let p0 = hp[0]
let fw = 0
let hw = 0
let k = 0
while k < n - 1
  if hp[k+1] - p0 < -90
    let a = (-90 - (hp[k] - p0))/(hp[k+1] - hp[k])
    let fw = exp(ln(f[k]) + a*(ln(f[k+1]) - ln(f[k])))
    let hw = hm[k] + a*(hm[k+1] - hm[k])
    break
  end
  let k = k + 1
end

* print only when the response crossed -90 deg
if fw > 0
  let zeta = h0/(2*hw)
  let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  let f0m = fw/1e6
  echo "cm_f0_mhz = $&f0m"
  echo "cm_dc_gain = $&h0"
  echo "cm_zeta = $&zeta"
  echo "phase_margin_deg = $&pm"
else
  echo "cmfb_loop: the output common mode never reached -90 deg, no figure"
end
.endc

.end
