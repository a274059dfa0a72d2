sub-adc comparator threshold errors by a bisection in one transient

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
bsh 0 sh i = {first*1p/tstep}*v(win)*exp(-time/tau)*(v(sup) - 2*v(hhi))/v(sup)
csh sh 0 1p
vsh0 sh0 0 {0.125 + 0}
rsh0 sh sh0 1e12
bsl 0 sl i = {first*1p/tstep}*v(win)*exp(-time/tau)*(2*v(llo) - v(sup))/v(sup)
csl sl 0 1p
vsl0 sl0 0 {-0.125 + 0}
rsl0 sl sl0 1e12

* residues through the amplifier output impedance
bph ph_s 0 v = 0.9 + v(sh)/2
bnh nh_s 0 v = 0.9 - v(sh)/2
bpl pl_s 0 v = 0.9 + v(sl)/2
bnl nl_s 0 v = 0.9 - v(sl)/2
rph ph_s ph 1.1k
rnh nh_s nh 1.1k
rpl pl_s pl 1.1k
rnl nl_s nl 1.1k
cph ph 0 260f
cnh nh 0 260f
cpl pl 0 260f
cnl nl 0 260f

* a sub-adc for each threshold, clocked as stage 3
.include cells/kenola_subadc.spice
xhigh ph nh refp refn p2e p1 0 hsp hspb hsz hszb hsn hsnb hhi hlo vdd 0 kenola_subadc
xlow pl nl refp refn p2e p1 0 lsp lspb lsz lszb lsn lsnb lhi llo vdd 0 kenola_subadc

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

.tran 100p {cycles*10n + 5n}
.save v(sup) v(win) v(xhigh.ck) v(ph) v(nh) v(pl) v(nl) v(hhi) v(llo) v(sh) v(sl)

.control
run
let half = mean(v(sup))/2
let ok = 1

* each decision must be complete while win is high
let unclear = 0
let k = 1
while k le cycles
  let tw = 5e-9 + (k - 1)*10e-9
  meas tran yh find v(hhi) at=tw
  meas tran yl find v(llo) at=tw
  if abs(yh - half) lt 0.6*half or abs(yl - half) lt 0.6*half
    let unclear = unclear + 1
  end
  let k = k + 1
end

* threshold: comparator input at the last clock edge, less its nominal value
let tlast = -1
meas tran tlast when v(xhigh.ck)=half rise=$&cycles
if tlast lt 0
  echo "subadc_offset: the last comparator clock edge is missing"
  let ok = 0
else
  let vh = v(ph) - v(nh)
  let vl = v(pl) - v(nl)
  meas tran xh find vh at=tlast
  meas tran xl find vl at=tlast
  let hi = 1000*(xh - 0.125)
  let lo = 1000*(xl + 0.125)
  let reach = 1000*0.7*first/(1 - ratio)
  if abs(hi) gt reach or abs(lo) gt reach
    echo "subadc_offset: a threshold lies outside the search range"
    let ok = 0
  end
end
if unclear gt 0
  echo "subadc_offset: $&unclear decisions were not complete while win was high"
  let ok = 0
end

if ok
  echo "hi_offset_mv = $&hi"
  echo "lo_offset_mv = $&lo"
end
.endc
.end
