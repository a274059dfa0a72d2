sub-adc and flash thresholds and select exclusivity

* supply, references, common mode
vsup sup 0 {vdd}
rsup sup vdd 0.5
vrefp refp_s 0 {0.9 + 0.125}
rrefp refp_s refp 10
vrefn refn_s 0 {0.9 - 0.125}
rrefn refn_s refn 10
vcm cm_s 0 {0.9 + 0}
rcm cm_s cm 10

* clocks, with the phase loads of the converter
vclk clk_s 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clk_s clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2r p2d p2db vdd 0 kenola_clkgen
cp1 p1 0 250f
cp1b p1b 0 1.3p
cp1e p1e 0 250f
cp2 p2 0 250f
cp2b p2b 0 150f
cp2e p2e 0 200f
cp2d p2d 0 100f
cp2db p2db 0 100f

* one slow ramp a threshold, 3 mV a cycle over +/-39 mV, each through the amplifier output impedance
.param span = 260n
.param thhi = {0.125 + 0}
.param thb2 = {0.25 + 0}
vaph aph_s 0 pwl(0 {0.9 + thhi/2 - 0.0195} {span} {0.9 + thhi/2 + 0.0195})
vanh anh_s 0 pwl(0 {0.9 - thhi/2 + 0.0195} {span} {0.9 - thhi/2 - 0.0195})
vapl apl_s 0 pwl(0 {0.9 - thhi/2 - 0.0195} {span} {0.9 - thhi/2 + 0.0195})
vanl anl_s 0 pwl(0 {0.9 + thhi/2 + 0.0195} {span} {0.9 + thhi/2 - 0.0195})
vap2 ap2_s 0 pwl(0 {0.9 + thb2/2 - 0.0195} {span} {0.9 + thb2/2 + 0.0195})
van2 an2_s 0 pwl(0 {0.9 - thb2/2 + 0.0195} {span} {0.9 - thb2/2 - 0.0195})
vap1 ap1_s 0 pwl(0 {0.9 - 0.0195} {span} {0.9 + 0.0195})
van1 an1_s 0 pwl(0 {0.9 + 0.0195} {span} {0.9 - 0.0195})
vap0 ap0_s 0 pwl(0 {0.9 - thb2/2 - 0.0195} {span} {0.9 - thb2/2 + 0.0195})
van0 an0_s 0 pwl(0 {0.9 + thb2/2 + 0.0195} {span} {0.9 + thb2/2 - 0.0195})
raph aph_s aph 1.1k
ranh anh_s anh 1.1k
rapl apl_s apl 1.1k
ranl anl_s anl 1.1k
rap2 ap2_s ap2 1.1k
ran2 an2_s an2 1.1k
rap1 ap1_s ap1 1.1k
ran1 an1_s an1 1.1k
rap0 ap0_s ap0 1.1k
ran0 an0_s an0 1.1k
caph aph 0 260f
canh anh 0 260f
capl apl 0 260f
canl anl 0 260f
cap2 ap2 0 260f
can2 an2 0 260f
cap1 ap1 0 260f
can1 an1 0 260f
cap0 ap0 0 260f
can0 an0 0 260f

* stage-1 sub-adcs with the reset pulse, one for each threshold
.include cells/kenola_subadc.spice
xhigh aph anh refp refn p2e p1 p2r hsp hspb hsz hszb hsn hsnb hhi hlo vdd 0 kenola_subadc
xlow apl anl refp refn p2e p1 p2r lsp lspb lsz lszb lsn lsnb lhi llo vdd 0 kenola_subadc

* flash, one for each threshold
.include cells/kenola_flash.spice
xf2 ap2 an2 refp refn cm p2e f2b2 f2b1 f2b0 vdd 0 kenola_flash
xf1 ap1 an1 refp refn cm p2e f1b2 f1b1 f1b0 vdd 0 kenola_flash
xf0 ap0 an0 refp refn cm p2e f0b2 f0b1 f0b0 vdd 0 kenola_flash

* dac switch gates and logic
chsp hsp 0 20f
chspb hspb 0 70f
chsz hsz 0 20f
chszb hszb 0 70f
chsn hsn 0 20f
chsnb hsnb 0 70f
clsp lsp 0 20f
clspb lspb 0 70f
clsz lsz 0 20f
clszb lszb 0 70f
clsn lsn 0 20f
clsnb lsnb 0 70f
chhi hhi 0 10f
chlo hlo 0 10f
clhi lhi 0 10f
cllo llo 0 10f
cf22 f2b2 0 10f
cf21 f2b1 0 10f
cf20 f2b0 0 10f
cf12 f1b2 0 10f
cf11 f1b1 0 10f
cf10 f1b0 0 10f
cf02 f0b2 0 10f
cf01 f0b1 0 10f
cf00 f0b0 0 10f

.tran 200p 270n
.save v(sup) v(p1) v(xhigh.ck) v(xf1.ck)
+ v(aph) v(anh) v(apl) v(anl) v(ap2) v(an2) v(ap1) v(an1) v(ap0) v(an0)
+ v(hhi) v(llo) v(f2b2) v(f1b1) v(f0b0)
+ v(hsp) v(hsz) v(hsn) v(lsp) v(lsz) v(lsn)

.control
run
let half = mean(v(sup))/2
let ok = 1
let vh = v(aph) - v(anh)
let vl = v(apl) - v(anl)
let v2 = v(ap2) - v(an2)
let v1 = v(ap1) - v(an1)
let v0 = v(ap0) - v(an0)
let hsel = (v(hsp) gt half) + (v(hsz) gt half) + (v(hsn) gt half)
let lsel = (v(lsp) gt half) + (v(lsz) gt half) + (v(lsn) gt half)

* per cycle: input at the decision, the bits while they are valid, and the selects
let ncyc = 25
let th = vector(5)*0
let found = vector(5)*0
let prev = vector(5)*0 - 9
let bit = vector(5)
let vin = vector(5)
let doubles = 0
let k = 1
while k le ncyc
  let tck = -1
  let tcf = -1
  meas tran tck when v(xhigh.ck)=half rise=k
  meas tran tcf when v(xf1.ck)=half rise=k
  if tck lt 0 or tcf lt 0
    let ok = 0
    break
  end
  let tread = tck + 4n
  let tend = tck + 9n
  meas tran x0 find vh at=tck
  meas tran x1 find vl at=tck
  meas tran x2 find v2 at=tcf
  meas tran x3 find v1 at=tcf
  meas tran x4 find v0 at=tcf
  meas tran y0 find v(hhi) at=tread
  meas tran y1 find v(llo) at=tread
  meas tran y2 find v(f2b2) at=tread
  meas tran y3 find v(f1b1) at=tread
  meas tran y4 find v(f0b0) at=tread
  let vin[0] = x0
  let vin[1] = x1
  let vin[2] = x2
  let vin[3] = x3
  let vin[4] = x4
  let bit[0] = y0 gt half
  let bit[1] = y1 lt half
  let bit[2] = y2 gt half
  let bit[3] = y3 gt half
  let bit[4] = y4 gt half
  let j = 0
  while j lt 5
    if bit[j] and found[j] eq 0 and prev[j] gt -9
      let th[j] = 1000*(vin[j] + prev[j])/2
      let found[j] = 1
    end
    if bit[j] eq 0
      let prev[j] = vin[j]
    end
    let j = j + 1
  end
  meas tran hmax max hsel from=tck to=tend
  meas tran lmax max lsel from=tck to=tend
  if hmax gt 1 or lmax gt 1
    let doubles = doubles + 1
  end
  let k = k + 1
end

* every threshold must lie inside its ramp
if found[0] + found[1] + found[2] + found[3] + found[4] lt 5
  let ok = 0
end
if ok
  let t0 = th[0]
  let t1 = th[1]
  let t2 = th[2]
  let t3 = th[3]
  let t4 = th[4]
  echo "th_hi_mv = $&t0"
  echo "th_lo_mv = $&t1"
  echo "th_b2_mv = $&t2"
  echo "th_b1_mv = $&t3"
  echo "th_b0_mv = $&t4"
  echo "double_selects = $&doubles"
else
  echo "subadc: a threshold lies outside its ramp or a clock edge is missing"
end
.endc
.end
