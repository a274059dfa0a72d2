Kenola residue amplifier, local loop gain broken at the gate of M5

* Middlebrook's double injection at M5's gate. vz in series from Y (loop_drive) to the gate
* (loop_gate) gives Tv = -v(drive)/v(gate). iz into the gate gives Ti = i(vz)/(iz - i(vz)),
* the current into the Y side over the current into the gate. Then
* T = (Tv Ti - 1)/(Tv + Ti + 2), with no assumption about the impedances at the break.
* The stage is biased and loaded as in amp_loop.

.include cells/kenola_subadc.spice
.include build/loop_check/kenola_amp.spice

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
* its amplifier is the same copy, so its loop is closed again with 0 V
xnext outn outp o2p o2n vrefp vrefn vcm ib1 ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
vclosep xnext.xamp.loop_gate_p xnext.xamp.loop_drive_p 0
vclosen xnext.xamp.loop_gate_n xnext.xamp.loop_drive_n 0
xsubn outn outp vrefp vrefn ctlhi ctllo 0 nsp nspb nsz nszb nsn nsnb nhi nlo vdd 0 kenola_subadc
co2p o2p 0 250f
co2n o2n 0 250f

* plate B floats in amplify; 1 Gohm to vcmi only defines its operating point
rdefp xdut.bp xdut.vcmi 1e9
rdefn xdut.bn xdut.vcmi 1e9

* probes at M5's gate, both off until the control section sets them
vzp xdut.xamp.loop_gate_p xdut.xamp.loop_drive_p dc 0 ac 0
vzn xdut.xamp.loop_gate_n xdut.xamp.loop_drive_n dc 0 ac 0
izp 0 xdut.xamp.loop_gate_p dc 0 ac 0
izn 0 xdut.xamp.loop_gate_n dc 0 ac 0

.control
set noaskquit
let results = vector(6)
let okay = 0
let mode = 0
while mode < 2
  * n side in antiphase for the differential loop, in phase for the common mode
  let nphase = 180*(1 - mode)

  * voltage injection
  alter @vzp[acmag] = 1
  alter @vzn[acmag] = 1
  alter @vzn[acphase] = nphase
  alter @izp[acmag] = 0
  alter @izn[acmag] = 0
  ac dec 40 1e5 1e11
  let tv = -v(xdut.xamp.loop_drive_p)/v(xdut.xamp.loop_gate_p)
  set vplot = $curplot

  * current injection
  alter @vzp[acmag] = 0
  alter @vzn[acmag] = 0
  alter @izp[acmag] = 1
  alter @izn[acmag] = 1
  alter @izn[acphase] = nphase
  ac dec 40 1e5 1e11
  let ti = i(vzp)/(1 - i(vzp))
  let tvv = {$vplot}.tv
  let loop = (tvv*ti - 1)/(tvv + ti + 2)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)

  let fu = -1
  let ph = 0
  meas ac fu when gain=0 fall=1
  if fu gt 0
    meas ac ph find phase at=fu
    let results[3*mode] = 180 + ph
    let results[3*mode + 1] = gain[0]
    let results[3*mode + 2] = fu/1e6
    let okay = okay + 1
  end
  let mode = mode + 1
end

* print only when both loops crossed 0 dB
if okay = 2
  let pmd = results[0]
  let gd = results[1]
  let fd = results[2]
  let pmc = results[3]
  let gc = results[4]
  let fc = results[5]
  echo "pm_diff_deg = $&pmd"
  echo "gain_diff_db = $&gd"
  echo "unity_diff_mhz = $&fd"
  echo "pm_cm_deg = $&pmc"
  echo "gain_cm_db = $&gc"
  echo "unity_cm_mhz = $&fc"
else
  echo "loop_check: a loop gain never crossed 0 dB, no figure"
end
.endc

.end
