flash comparator threshold errors by a bisection in one transient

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

* bisection
* each search node starts on its nominal threshold and takes one step a cycle while win is high,
* down after a decision above the threshold and up after one below it. The step shrinks by
* ratio each cycle, so the node closes on the threshold within +/-first/(1 - ratio).
.param first = 0.15
.param ratio = 0.6
.param tstep = 1n
.param tau = {10n/ln(1/ratio)}
.param cycles = 16
.csparam first = {first}
.csparam ratio = {ratio}
.csparam cycles = {cycles}
vwin win 0 pulse(0 1 4.5n 10p 10p {tstep} 10n)
bs2 0 s2 i = {first*1p/tstep}*v(win)*exp(-time/tau)*(v(sup) - 2*v(f2b2))/v(sup)
cs2 s2 0 1p
vs20 s20 0 {0.25 + 0}
rs20 s2 s20 1e12
bs1 0 s1 i = {first*1p/tstep}*v(win)*exp(-time/tau)*(v(sup) - 2*v(f1b1))/v(sup)
cs1 s1 0 1p
vs10 s10 0 {0 + 0}
rs10 s1 s10 1e12
bs0 0 s0 i = {first*1p/tstep}*v(win)*exp(-time/tau)*(v(sup) - 2*v(f0b0))/v(sup)
cs0 s0 0 1p
vs00 s00 0 {-0.25 + 0}
rs00 s0 s00 1e12

* last residues through the amplifier output impedance
bp2 p2_s 0 v = 0.9 + v(s2)/2
bn2 n2_s 0 v = 0.9 - v(s2)/2
bp1 p1_s 0 v = 0.9 + v(s1)/2
bn1 n1_s 0 v = 0.9 - v(s1)/2
bp0 p0_s 0 v = 0.9 + v(s0)/2
bn0 n0_s 0 v = 0.9 - v(s0)/2
rp2 p2_s ap2 1.1k
rn2 n2_s an2 1.1k
rp1 p1_s ap1 1.1k
rn1 n1_s an1 1.1k
rp0 p0_s ap0 1.1k
rn0 n0_s an0 1.1k
cap2 ap2 0 260f
can2 an2 0 260f
cap1 ap1 0 260f
can1 an1 0 260f
cap0 ap0 0 260f
can0 an0 0 260f

* a flash for each threshold, clocked as in the converter
.include cells/kenola_flash.spice
xf2 ap2 an2 refp refn cm p2e f2b2 f2b1 f2b0 vdd 0 kenola_flash
xf1 ap1 an1 refp refn cm p2e f1b2 f1b1 f1b0 vdd 0 kenola_flash
xf0 ap0 an0 refp refn cm p2e f0b2 f0b1 f0b0 vdd 0 kenola_flash

* logic load
cf22 f2b2 0 10f
cf21 f2b1 0 10f
cf20 f2b0 0 10f
cf12 f1b2 0 10f
cf11 f1b1 0 10f
cf10 f1b0 0 10f
cf02 f0b2 0 10f
cf01 f0b1 0 10f
cf00 f0b0 0 10f

.tran 100p {cycles*10n + 5n}
.save v(sup) v(win) v(xf1.ck) v(ap2) v(an2) v(ap1) v(an1) v(ap0) v(an0) v(f2b2) v(f1b1) v(f0b0)

.control
run
let half = mean(v(sup))/2
let ok = 1

* each decision must be complete while win is high
let unclear = 0
let k = 1
while k le cycles
  let tw = 5e-9 + (k - 1)*10e-9
  meas tran y2 find v(f2b2) at=tw
  meas tran y1 find v(f1b1) at=tw
  meas tran y0 find v(f0b0) at=tw
  if abs(y2 - half) lt 0.6*half or abs(y1 - half) lt 0.6*half or abs(y0 - half) lt 0.6*half
    let unclear = unclear + 1
  end
  let k = k + 1
end

* threshold: flash input at the last clock edge, less its nominal value
let tlast = -1
meas tran tlast when v(xf1.ck)=half rise=$&cycles
if tlast lt 0
  echo "flash_offset: the last comparator clock edge is missing"
  let ok = 0
else
  let v2 = v(ap2) - v(an2)
  let v1 = v(ap1) - v(an1)
  let v0 = v(ap0) - v(an0)
  meas tran x2 find v2 at=tlast
  meas tran x1 find v1 at=tlast
  meas tran x0 find v0 at=tlast
  let b2 = 1000*(x2 - 0.25)
  let b1 = 1000*x1
  let b0 = 1000*(x0 + 0.25)
  let reach = 1000*0.7*first/(1 - ratio)
  if abs(b2) gt reach or abs(b1) gt reach or abs(b0) gt reach
    echo "flash_offset: a threshold lies outside the search range"
    let ok = 0
  end
end
if unclear gt 0
  echo "flash_offset: $&unclear decisions were not complete while win was high"
  let ok = 0
end

if ok
  echo "b2_offset_mv = $&b2"
  echo "b1_offset_mv = $&b1"
  echo "b0_offset_mv = $&b0"
end
.endc
.end
