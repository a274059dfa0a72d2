Kenola model, one mismatch draw: comparator thresholds

* kenola.model fills the @...@ fields, and the deck of the stage amplifiers loads this circuit
* after its own analyses, so the static stages are not carried through this transient.
.include @header@
.include @netlist@
.include @root@/cells/kenola_subadc.spice
.include @root@/cells/kenola_flash.spice
.include @root@/benches/reference.inc


* supply, references, common mode
vsup sup 0 {vdd}
rsup sup vdd 0.5
vrefp refp_s 0 {0.9 + 0.125*kref}
rrefp refp_s refp 10
vrefn refn_s 0 {0.9 - 0.125*kref}
rrefn refn_s refn 10
vcm cm_s 0 {0.9 + 0}
rcm cm_s cm 10

* comparator clocks as for stage 3 and the flash: the comparators evaluate when pse falls
vpse pse_s 0 pulse({vdd} 0 0.9n 100p 100p 5.3n 10n)
rpse pse_s pse 50
vpa pa_s 0 pulse(0 {vdd} 1.15n 100p 100p 4.6n 10n)
rpa pa_s pa 50

* threshold search
* every search node starts on its nominal threshold and takes one step in each of its own cycles,
* down after a decision above it and up after one below it, the step shrinking by ratio. A sub-ADC
* takes its two thresholds in turn and the flash its three, so each block sees one input as in the
* converter. ph2 selects a sub-ADC's high threshold, ph3a to ph3c the flash's three.
.param first = @first@
.param ratio = @ratio@
.param steps = @steps@
.param tstep = 1n
.param tau2 = {20n/ln(1/ratio)}
.param tau3 = {30n/ln(1/ratio)}
.param gstep = {first*1p/tstep}
vwin win 0 pulse(0 1 4.5n 10p 10p {tstep} 10n)
vph2 ph2 0 pulse(1 0 7.5n 10p 10p 10n 20n)
vph3a ph3a 0 pulse(1 0 7.5n 10p 10p 20n 30n)
vph3b ph3b 0 pulse(0 1 7.5n 10p 10p 10n 30n)
vph3c ph3c 0 pulse(0 1 17.5n 10p 10p 10n 30n)

* sub-ADC searches: h at +0.125 kref, l at -0.125 kref
.subckt kenola_search_pair hi lo out vdd ph win sup params: first=0.1 tau=1n gstep=1e-13 nominal=0.125
bh 0 sh i = {gstep}*v(win)*v(ph)*exp(-time/tau)*(v(sup) - 2*v(hi))/v(sup)
ch sh 0 1p
vh0 sh0 0 {nominal}
rh0 sh sh0 1e12
bl 0 sl i = {gstep}*v(win)*(1 - v(ph))*exp(-time/tau)*(2*v(lo) - v(sup))/v(sup)
cl sl 0 1p
vl0 sl0 0 {-nominal}
rl0 sl sl0 1e12
bo out 0 v = v(ph)*v(sh) + (1 - v(ph))*v(sl)
.ends

* residue line through the amplifier output impedance
.subckt kenola_search_line in outp outn
bp ps 0 v = 0.9 + v(in)/2
bn ns 0 v = 0.9 - v(in)/2
rp ps outp 1.1k
rn ns outn 1.1k
cp outp 0 260f
cn outn 0 260f
.ends

xq1 h1 l1 q1 vdd ph2 win sup kenola_search_pair first={first} tau={tau2} gstep={gstep} nominal={0.125*kref}
xq2 h2 l2 q2 vdd ph2 win sup kenola_search_pair first={first} tau={tau2} gstep={gstep} nominal={0.125*kref}
xq3 h3 l3 q3 vdd ph2 win sup kenola_search_pair first={first} tau={tau2} gstep={gstep} nominal={0.125*kref}
xq4 h4 l4 q4 vdd ph2 win sup kenola_search_pair first={first} tau={tau2} gstep={gstep} nominal={0.125*kref}
xr1 q1 r1p r1n kenola_search_line
xr2 q2 r2p r2n kenola_search_line
xr3 q3 r3p r3n kenola_search_line
xr4 q4 r4p r4n kenola_search_line
xc1 r1p r1n refp refn pse pa 0 a1 a2 a3 a4 a5 a6 h1 l1 vdd 0 kenola_subadc
xc2 r2p r2n refp refn pse pa 0 b1 b2 b3 b4 b5 b6 h2 l2 vdd 0 kenola_subadc
xc3 r3p r3n refp refn pse pa 0 c1 c2 c3 c4 c5 c6 h3 l3 vdd 0 kenola_subadc
xc4 r4p r4n refp refn pse pa 0 d1 d2 d3 d4 d5 d6 h4 l4 vdd 0 kenola_subadc

* flash searches at +0.25 kref, 0 and -0.25 kref
bf2 0 f2 i = {gstep}*v(win)*v(ph3a)*exp(-time/tau3)*(v(sup) - 2*v(fb2))/v(sup)
cf2 f2 0 1p
vf20 f20 0 {0.25*kref}
rf20 f2 f20 1e12
bf1 0 f1 i = {gstep}*v(win)*v(ph3b)*exp(-time/tau3)*(v(sup) - 2*v(fb1))/v(sup)
cf1 f1 0 1p
vf10 f10 0 0
rf10 f1 f10 1e12
bf0 0 f0 i = {gstep}*v(win)*v(ph3c)*exp(-time/tau3)*(v(sup) - 2*v(fb0))/v(sup)
cf0 f0 0 1p
vf00 f00 0 {-0.25*kref}
rf00 f0 f00 1e12
bfq fq 0 v = v(ph3a)*v(f2) + v(ph3b)*v(f1) + v(ph3c)*v(f0)
xrf fq rfp rfn kenola_search_line
xflash rfp rfn refp refn cm pse fb2 fb1 fb0 vdd 0 kenola_flash

* dac switch gates and logic loads
.subckt kenola_select_load sp spb sz szb sn snb
c1 sp 0 20f
c2 spb 0 70f
c3 sz 0 20f
c4 szb 0 70f
c5 sn 0 20f
c6 snb 0 70f
.ends
xl1 a1 a2 a3 a4 a5 a6 kenola_select_load
xl2 b1 b2 b3 b4 b5 b6 kenola_select_load
xl3 c1 c2 c3 c4 c5 c6 kenola_select_load
xl4 d1 d2 d3 d4 d5 d6 kenola_select_load
ch1 h1 0 10f
cl1 l1 0 10f
ch2 h2 0 10f
cl2 l2 0 10f
ch3 h3 0 10f
cl3 l3 0 10f
ch4 h4 0 10f
cl4 l4 0 10f
cfb2 fb2 0 10f
cfb1 fb1 0 10f
cfb0 fb0 0 10f

.end
