Kenola model, front end: track bandwidth, hold transfer and plate A's carry of the last DAC level

* kenola.model fills the @...@ fields. the sampler holds a fixed input three times; stage 1
* resets and samples H each time, after amplifying with no DAC level, with VREFP and with VREFN.
* the input then takes each level of the hold transfer for two symbols, read in the second, with
* no DAC level in between.
.include @header@
.include @netlist@
.include @root@/cells/kenola_subadc.spice
.include @root@/benches/reference.inc

.param vin = 0.3

* supply, references, common mode
vsup sup 0 {vdd}
rsup sup vdd 0.5
vrefp refp_s 0 {0.9 + 0.125*kref}
rrefp refp_s refp 10
vrefn refn_s 0 {0.9 - 0.125*kref}
rrefn refn_s refn 10
vcm cm_s 0 {0.9 + 0}
rcm cm_s cm 10
iiref 0 iref 20u
riref iref 0 1meg
xbias iref ib1 ib2 ib3 ib4 vdd 0 kenola_bias

* input, 50 ohm a side
vinp inps 0 dc {0.9 + vin/2} ac 0.5 pwl(@input_p@)
vinn inns 0 dc {0.9 - vin/2} ac 0.5 180 pwl(@input_n@)
rinp inps inp 50
rinn inns inn 50

* phases of a 10 ns symbol: the sampler tracks on p1 and stage 1 resets on p2r, then samples H
* on p2d; p1 starts high, so the operating point is the tracking state
vp1 p1s 0 pulse({vdd} 0 4.75n 100p 100p 5.05n 10n)
rp1 p1s p1 50
vp1b p1bs 0 pulse(0 {vdd} 4.75n 100p 100p 5.05n 10n)
rp1b p1bs p1b 50
vp1e p1es 0 pulse({vdd} 0 4.6n 100p 100p 5.2n 10n)
rp1e p1es p1e 50
vp2 p2s 0 pulse(0 {vdd} 5.0n 100p 100p 4.65n 10n)
rp2 p2s p2 50
vp2e p2es 0 pulse(0 {vdd} 5.0n 100p 100p 4.5n 10n)
rp2e p2es p2e 50
vp2r p2rs 0 pulse(0 {vdd} 5.0n 100p 100p 0.84n 10n)
rp2r p2rs p2r 50
vp2d p2ds 0 pulse(0 {vdd} 6.05n 100p 100p 3.6n 10n)
rp2d p2ds p2d 50
vp2db p2dbs 0 pulse({vdd} 0 6.05n 100p 100p 3.6n 10n)
rp2db p2dbs p2db 50

* stage-1 selects: middle level while idle and in each reset, VREFP in the second symbol's
* amplify phase and VREFN in the third's, middle level in every later amplify phase
vsz szs 0 pwl(0 {vdd} 4.75n {vdd} 4.85n 0 5.0n 0 5.1n {vdd} 5.94n {vdd} 6.04n 0 15.0n 0 15.1n {vdd} 15.94n {vdd} 16.04n 0 25.0n 0 25.1n {vdd} 25.94n {vdd} 26.04n 0 @zero@)
rsz szs sz 50
vszb szbs 0 pwl(0 0 4.75n 0 4.85n {vdd} 5.0n {vdd} 5.1n 0 5.94n 0 6.04n {vdd} 15.0n {vdd} 15.1n 0 15.94n 0 16.04n {vdd} 25.0n {vdd} 25.1n 0 25.94n 0 26.04n {vdd} @zero_b@)
rszb szbs szb 50
vsp sps 0 pwl(0 0 10.1n 0 10.2n {vdd} 14.75n {vdd} 14.85n 0)
rsp sps sp 50
vspb spbs 0 pwl(0 {vdd} 10.1n {vdd} 10.2n 0 14.75n 0 14.85n {vdd})
rspb spbs spb 50
vsn sns 0 pwl(0 0 20.1n 0 20.2n {vdd} 24.75n {vdd} 24.85n 0)
rsn sns sn 50
vsnb snbs 0 pwl(0 {vdd} 20.1n {vdd} 20.2n 0 24.75n 0 24.85n {vdd})
rsnb snbs snb 50

* sampler, stage 1 and sub-ADC 1 on H, as in the converter
xsampler inp inn hp hn p1 p1b p1e p2 vdd 0 kenola_sampler
xs1 hp hn o1p o1n refp refn cm ib1 p2d p2db p2e sp spb sz szb sn snb vdd 0 kenola_mdac
xsub1 hp hn refp refn p2e p1 p2r d1 d2 d3 d4 d5 d6 dhi dlo vdd 0 kenola_subadc
cd1 d1 0 20f
cd2 d2 0 70f
cd3 d3 0 20f
cd4 d4 0 70f
cd5 d5 0 20f
cd6 d6 0 70f
cdhi dhi 0 10f
cdlo dlo 0 10f

* a second sampler on a ramp of 60 mV/ns, about the slope of a full-scale sine at fs/5, gives
* the effective sampling instant against the p1e edge. it has its own phases, and its load stands for the wiring, the
* sub-ADC and stage 1's open input gate on H
.param slope = 0.06e9
vrp rps 0 pwl(0 {0.9 + vin/2 - slope*4.65n/2} 10n {0.9 + vin/2 + slope*(10n - 4.65n)/2})
vrn rns 0 pwl(0 {0.9 - vin/2 + slope*4.65n/2} 10n {0.9 - vin/2 - slope*(10n - 4.65n)/2})
rrp rps rp 50
rrn rns rn 50
vq1 q1s 0 pulse({vdd} 0 4.75n 100p 100p 5.05n 10n)
rq1 q1s q1 50
vq1b q1bs 0 pulse(0 {vdd} 4.75n 100p 100p 5.05n 10n)
rq1b q1bs q1b 50
vq1e q1es 0 pulse({vdd} 0 4.6n 100p 100p 5.2n 10n)
rq1e q1es q1e 50
vq2 q2s 0 pulse(0 {vdd} 5.0n 100p 100p 4.65n 10n)
rq2 q2s q2 50
xramp rp rn rhp rhn q1 q1b q1e q2 vdd 0 kenola_sampler
crp rhp 0 80f
crn rhn 0 80f

* wire load of H, and stage 2's sampling load on stage 1
cwhp hp 0 20f
cwhn hn 0 20f
xco1p o1p 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
xco1n o1n 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
co1p o1p 0 135f
co1n o1n 0 135f

.control
set noaskquit
set num_threads=1

* tracking bandwidth of H
op
let x = @c.xsampler.xcp1.c1[capacitance]
echo "op xsampler.xcp1 capacitance = $&x"
let x = @c.xsampler.xcp2.c1[capacitance]
echo "op xsampler.xcp2 capacitance = $&x"
let x = @c.xsampler.xcp3.c1[capacitance]
echo "op xsampler.xcp3 capacitance = $&x"
let x = @c.xsampler.xcp4.c1[capacitance]
echo "op xsampler.xcp4 capacitance = $&x"
ac dec 20 1e7 1e11
let gh = mag(v(hp) - v(hn))
let g0 = gh[0]
let g3 = g0/sqrt(2)
meas ac f3db when gh=g3 fall=1
echo "track_gain = $&g0"
echo "track_f3db_hz = $&f3db"

* hold ratio after no DAC level, H after VREFP and after VREFN, then H at every level
tran 10p @front_stop@ 0 50p
let hd = v(hp) - v(hn)
meas tran hz find hd at=9.6n
let rd = v(rhp) - v(rhn)
meas tran hheld find hd at=5.9n
meas tran rheld find rd at=5.9n
let aperture = (rheld - hheld)/0.06e9
echo "aperture_s = $&aperture"

meas tran hp find hd at=19.6n
meas tran hn find hd at=29.6n
echo "input_v = 0.3"
echo "hold_after_zero_v = $&hz"
echo "hold_after_refp_v = $&hp"
echo "hold_after_refn_v = $&hn"
@level_measures@
rusage time
.endc
.end
