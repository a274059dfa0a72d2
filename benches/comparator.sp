comparator decision time and sign at 5 mV overdrive

* supply
vsup sup 0 {vdd}
rsup sup vdd 0.5

* sampling phase and the sub-adc clock inverter that serves two comparators
vpse pse_s 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
rpse pse_s pse 50
xckn ck pse 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xckp ck pse vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwck ck 0 10f

* residue through the amplifier output impedance, sign alternating each cycle
vinp inp_s 0 pwl(0 {0.9 + 0.0025} 10n {0.9 + 0.0025} 10.1n {0.9 - 0.0025} 20n {0.9 - 0.0025}
+ 20.1n {0.9 + 0.0025} 30n {0.9 + 0.0025} 30.1n {0.9 - 0.0025})
vinn inn_s 0 pwl(0 {0.9 - 0.0025} 10n {0.9 - 0.0025} 10.1n {0.9 + 0.0025} 20n {0.9 + 0.0025}
+ 20.1n {0.9 - 0.0025} 30n {0.9 - 0.0025} 30.1n {0.9 + 0.0025})
rinp inp_s inp 1.1k
rinn inn_s inn 1.1k
cinp inp 0 260f
cinn inn 0 260f
vcm cm_s 0 {0.9 + 0}
rcm cm_s cm 10

* device and a twin with the opposite sign
xdut inp inn cm cm ck outp outn vdd 0 kenola_comparator
xtwin inn inp cm cm ck twinp twinn vdd 0 kenola_comparator

* next stage, one local inverter on each output
xl1 l1 outp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 l1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 l2 outn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 l2 outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 l3 twinp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6 l3 twinp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl7 l4 twinn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl8 l4 twinn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 2p 40n
.save v(sup) v(ck) v(outp) v(outn) v(twinp) v(twinn)

.control
run
let half = mean(v(sup))/2
let ok = 1

* decision time, positive then negative overdrive
let tck1 = -1
let tck2 = -1
let tpos = -1
let tneg = -1
meas tran tck1 when v(ck)=half rise=1
meas tran tpos when v(outp)=half rise=1
meas tran tck2 when v(ck)=half rise=1 td=14n
meas tran tneg when v(outn)=half rise=1 td=14n
if tck1 < 0 or tck2 < 0 or tpos < 0 or tneg < 0
  echo "comparator: a decision edge is missing"
  let ok = 0
end

* sign of both comparators at the end of every evaluation
compose wants values 1 0 1 0
let errors = 0
let cycle = 0
while cycle < 4
  let tsample = 9.8e-9 + cycle*10e-9
  let want = wants[cycle]
  let vp = -1
  let vn = -1
  let wp = -1
  let wn = -1
  meas tran vp find v(outp) at=tsample
  meas tran vn find v(outn) at=tsample
  meas tran wp find v(twinp) at=tsample
  meas tran wn find v(twinn) at=tsample
  if vp < 0 or vn < 0 or wp < 0 or wn < 0
    let ok = 0
  end
  if (vp gt half) ne want or (vn gt half) eq want
    let errors = errors + 1
  end
  if (wp gt half) eq want or (wn gt half) ne want
    let errors = errors + 1
  end
  let cycle = cycle + 1
end

if ok
  let decide = 1e12*(tpos - tck1)
  if tneg - tck2 gt tpos - tck1
    let decide = 1e12*(tneg - tck2)
  end
  echo "decide_ps = $&decide"
  echo "sign_errors = $&errors"
end
.endc
.end
