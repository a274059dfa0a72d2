Kenola CMFB loop gain broken at the gate of its output device

* Middlebrook's double injection at the gate of xmic, the pmos that drives Ic into the string
* centre. vz in series from A (loop_drive_c) to the gate (loop_gate_c) gives Tv, iz into the gate
* gives Ti, and T = (Tv Ti - 1)/(Tv + Ti + 2). The stage is biased and loaded as in amp_loop, in
* amplify with the middle DAC level, so the local loop is closed inside the cmfb's loop.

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
* its cmfb is the same copy, so its loop is closed again with 0 V
xnext outn outp o2p o2n vrefp vrefn vcm ib1 ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
vclose xnext.xcmfb.loop_gate_c xnext.xcmfb.loop_drive_c 0
* the amplifier copies, split at M5's gate for loop_check, are closed again with 0 V here
vclosep xnext.xamp.loop_gate_p xnext.xamp.loop_drive_p 0
vclosen xnext.xamp.loop_gate_n xnext.xamp.loop_drive_n 0
vclosedp xdut.xamp.loop_gate_p xdut.xamp.loop_drive_p 0
vclosedn xdut.xamp.loop_gate_n xdut.xamp.loop_drive_n 0
xsubn outn outp vrefp vrefn ctlhi ctllo 0 nsp nspb nsz nszb nsn nsnb nhi nlo vdd 0 kenola_subadc
co2p o2p 0 250f
co2n o2n 0 250f

* plate B floats in amplify; 1 Gohm to vcmi only defines its operating point
rdefp xdut.bp xdut.vcmi 1e9
rdefn xdut.bn xdut.vcmi 1e9

* probe at the gate of xmic, off until the control section sets it
vz xdut.xcmfb.loop_gate_c xdut.xcmfb.loop_drive_c dc 0 ac 0
iz 0 xdut.xcmfb.loop_gate_c dc 0 ac 0

.control
set noaskquit
alter @vz[acmag] = 1
alter @iz[acmag] = 0
ac dec 20 10 1e10
let tv = -v(xdut.xcmfb.loop_drive_c)/v(xdut.xcmfb.loop_gate_c)
set vplot = $curplot
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 10 1e10
let ti = i(vz)/(1 - i(vz))
let tvv = {$vplot}.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let gain = db(loop)
let phase = 180/pi*cph(loop)
let ph0 = phase[0]
let phase = phase - 360*floor((ph0 + 180)/360)
let fu = -1
let ph = 0
if abs(phase[0]) gt 30
  echo "cmfb_check: the loop phase at 10 Hz is far from 0 deg, not a negative-feedback loop"
else
  meas ac fu when gain=0 fall=1
end
if fu gt 0
  meas ac ph find phase at=fu
  meas ac g10 find gain at=10
  let pm = abs(ph - 360*floor(ph/360) - 180)
  let fum = fu/1e6
  echo "cmfb_broken_pm_deg = $&pm"
  echo "cmfb_gain_10_db = $&g10"
  echo "cmfb_unity_mhz = $&fum"
else
  echo "cmfb_check: the loop gain never crossed 0 dB, no figure"
end
.endc

.end
