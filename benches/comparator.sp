comparator decision time and sign

* supply and clock
vsup sup 0 {vdd}
rsup sup vdd 0.5
vck ckin 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rck ckin ck 50

* input, 5 mV overdrive both ways, then against a 125 mV threshold
vinp inp_s 0 pwl(0 0.9025 10n 0.9025 10.1n 0.8975 20n 0.8975 20.1n 0.9675 30n 0.9675 30.1n 0.9575)
vinn inn_s 0 pwl(0 0.8975 10n 0.8975 10.1n 0.9025 20n 0.9025 20.1n 0.8325 30n 0.8325 30.1n 0.8425)
rinp inp_s inp 1k
rinn inn_s inn 1k
vrefp refp_s 0 pwl(0 {0.9 + 0} 20n {0.9 + 0} 20.1n 0.9625)
vrefn refn_s 0 pwl(0 {0.9 + 0} 20n {0.9 + 0} 20.1n 0.8375)
rrefp refp_s refp 4k
rrefn refn_s refn 4k

xdut inp inn refp refn ck outp outn vdd 0 kenola_comparator

* next stage, two gate inputs on each output
xlp1 lp1 outp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 lp1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp3 lp2 outp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp4 lp2 outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 ln1 outn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 ln1 outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln3 ln2 outn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln4 ln2 outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 2p 40n
.save v(sup) v(ck) v(outp) v(outn)

.control
run
let half = mean(v(sup))/2
let ok = 1

* decision time, positive then negative overdrive
let tck = -1
let tout = -1
meas tran tck when v(ck)=half rise=1
meas tran tout when v(outp)=half rise=1
let tckn = -1
let toutn = -1
meas tran tckn when v(ck)=half rise=2
meas tran toutn when v(outn)=half rise=2
if tck < 0 or tout < 0 or tckn < 0 or toutn < 0
  echo "comparator: a decision edge was not found"
  let ok = 0
end

* sign at the end of each evaluation
compose wants values 1 0 1 0
let errors = 0
let cycle = 0
while cycle < 4
  let tsample = 9.8e-9 + cycle*10e-9
  let vp = -1
  let vn = -1
  meas tran vp find v(outp) at=tsample
  meas tran vn find v(outn) at=tsample
  if vp < 0 or vn < 0
    let ok = 0
  end
  let want = wants[cycle]
  if (vp > half) ne want or (vn > half) eq want
    let errors = errors + 1
  end
  let cycle = cycle + 1
end

if ok
  let decide = 1e12*(tout - tck)
  let decide_neg = 1e12*(toutn - tckn)
  echo "decide_ps = $&decide"
  echo "decide_neg_ps = $&decide_neg"
  echo "sign_errors = $&errors"
end
.endc
.end
