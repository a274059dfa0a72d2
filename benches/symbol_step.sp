Kenola front end, full-scale PAM-4 symbol step through the sampler and stage 1
.include cells/kenola_subadc.spice
.include benches/reference.inc


vvdd vdds 0 {vdd}
rvdd vdds vdda 0.5
vvcm vcms 0 {0.9 + 0}
rvcm vcms vcm 10
vvrefp vrefps 0 {0.9 + 0.125*kref}
rvrefp vrefps vrefp 10
vvrefn vrefns 0 {0.9 - 0.125*kref}
rvrefn vrefns vrefn 10
iiref 0 iref 20u
riref iref 0 1meg
vclk clks 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clks clk 50

* symbols change 2 ns into a track phase: six at +0.5 V, six at -0.5 V, six at +0.5 V
vinp vinps 0 pwl(0 1.15 66.9n 1.15 67n 0.65 126.9n 0.65 127n 1.15 200n 1.15)
vinn vinns 0 pwl(0 0.65 66.9n 0.65 67n 1.15 126.9n 1.15 127n 0.65 200n 0.65)
rinp vinps vinp 50
rinn vinns vinn 50

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2r p2d p2db vdda 0 kenola_clkgen
xbias iref ib1 ib2 ib3 ib4 vdda 0 kenola_bias
xsampler vinp vinn hp hn p1 p1b p1e p2 vdda 0 kenola_sampler
xmdac1 hp hn o1p o1n vrefp vrefn vcm ib1 p2d p2db p2e s1p s1pb s1z s1zb s1n s1nb vdda 0 kenola_mdac
xsub1 hp hn vrefp vrefn p2e p1 p2r s1p s1pb s1z s1zb s1n s1nb hi1 lo1 vdda 0 kenola_subadc

* stage 2 as the load of stage 1
xmdac2 o1n o1p o2p o2n vrefp vrefn vcm ib2 p1 p1b p1e s2p s2pb s2z s2zb s2n s2nb vdda 0 kenola_mdac
xsub2 o1n o1p vrefp vrefn p1e p2 0 s2p s2pb s2z s2zb s2n s2nb hi2 lo2 vdda 0 kenola_subadc
ibias3 ib3 0 0
ibias4 ib4 0 0

* wire load estimate, as at the top level
cwhp hp 0 20f
cwhn hn 0 20f

.options method=gear
.control
save hp hn p2e
tran 20p 195n
let hd = v(hp) - v(hn)

* H at the end of stage 1's sampling phase, p2e falling; sample n ends on fall n+2
meas tran hplus find hd when v(p2e)=0.9 fall=7
meas tran hfirstminus find hd when v(p2e)=0.9 fall=8
meas tran hminus find hd when v(p2e)=0.9 fall=13
meas tran hfirstplus find hd when v(p2e)=0.9 fall=14
let span = hplus - hminus
if span > 0.5
  let down = abs(hfirstminus - hminus)/span*64
  let up = abs(hfirstplus - hplus)/span*64
  let memory = down
  if up > down
    let memory = up
  end
  echo "memory_lsb = $&memory"
  echo "step_down_lsb = $&down"
  echo "step_up_lsb = $&up"
  echo "h_span_v = $&span"
end
.endc
.end
