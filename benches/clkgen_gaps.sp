clock generator edge gaps with its loads

* supplies, the clock generator on its own to read its power
vsup sup 0 {vdd}
rsup sup vdd 0.5
vclksup clksup 0 {vdd}
rclksup clksup vddclk 0.5

* references and common mode
vrefp refp_s 0 {0.9 + 0.125}
rrefp refp_s refp 10
vrefn refn_s 0 {0.9 - 0.125}
rrefn refn_s refn 10
vcm cm_s 0 {0.9 + 0}
rcm cm_s cm 10

* clock
vclk clk_s 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clk_s clk 50

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2r p2d p2db vddclk 0 kenola_clkgen

* sampler, input at +0.3 V so that stage 1 selects the positive reference
vinp vinp_s 0 {0.9 + 0.15}
rinp vinp_s vinp 50
vinn vinn_s 0 {0.9 - 0.15}
rinn vinn_s vinn 50
xsampler vinp vinn hp hn p1 p1b p1e p2 vdd 0 kenola_sampler

* stage inputs through the amplifier output impedance: +0.2, -0.2, 0 and +0.1 V
vs2p s2p_s 0 {0.9 + 0.1}
vs2n s2n_s 0 {0.9 - 0.1}
vs3p s3p_s 0 {0.9 - 0.1}
vs3n s3n_s 0 {0.9 + 0.1}
vs4p s4p_s 0 {0.9 + 0}
vs4n s4n_s 0 {0.9 + 0}
vs5p s5p_s 0 {0.9 + 0.05}
vs5n s5n_s 0 {0.9 - 0.05}
rs2p s2p_s s2p 1.1k
rs2n s2n_s s2n 1.1k
rs3p s3p_s s3p 1.1k
rs3n s3n_s s3n 1.1k
rs4p s4p_s s4p 1.1k
rs4n s4n_s s4n 1.1k
rs5p s5p_s s5p 1.1k
rs5n s5n_s s5n 1.1k
cs2p s2p 0 260f
cs2n s2n 0 260f
cs3p s3p 0 260f
cs3n s3n 0 260f
cs4p s4p 0 260f
cs4n s4n 0 260f
cs5p s5p 0 260f
cs5n s5n 0 260f

* sub-adcs and flash on their phases
.include cells/kenola_subadc.spice
.include cells/kenola_flash.spice
xsub1 hp hn refp refn p2e p1 p2r sp1 spb1 sz1 szb1 sn1 snb1 hi1 lo1 vdd 0 kenola_subadc
xsub2 s2p s2n refp refn p1e p2 0 sp2 spb2 sz2 szb2 sn2 snb2 hi2 lo2 vdd 0 kenola_subadc
xsub3 s3p s3n refp refn p2e p1 0 sp3 spb3 sz3 szb3 sn3 snb3 hi3 lo3 vdd 0 kenola_subadc
xsub4 s4p s4n refp refn p1e p2 0 sp4 spb4 sz4 szb4 sn4 snb4 hi4 lo4 vdd 0 kenola_subadc
xflash s5p s5n refp refn cm p2e b2 b1 b0 vdd 0 kenola_flash

* dac switch gates, two lvt nmos on a select and two lvt pmos on its complement
csp1 sp1 0 20f
cspb1 spb1 0 70f
csz1 sz1 0 20f
cszb1 szb1 0 70f
csn1 sn1 0 20f
csnb1 snb1 0 70f
csp2 sp2 0 20f
cspb2 spb2 0 70f
csz2 sz2 0 20f
cszb2 szb2 0 70f
csn2 sn2 0 20f
csnb2 snb2 0 70f
csp3 sp3 0 20f
cspb3 spb3 0 70f
csz3 sz3 0 20f
cszb3 szb3 0 70f
csn3 sn3 0 20f
csnb3 snb3 0 70f
csp4 sp4 0 20f
cspb4 spb4 0 70f
csz4 sz4 0 20f
cszb4 szb4 0 70f
csn4 sn4 0 20f
csnb4 snb4 0 70f

* mdac switch gates and the phase wiring
* input gates 15 fF nmos and 55 fF pmos a stage, plate-b switches 15 fF a stage, 50 fF of wiring a line
cp1 p1 0 80f
cp1b p1b 0 160f
cp1e p1e 0 80f
cp1eb p1eb 0 30f
cp2 p2 0 65f
cp2b p2b 0 105f
cp2e p2e 0 80f
cp2eb p2eb 0 30f
cp2d p2d 0 45f
cp2db p2db 0 85f
cp2r p2r 0 20f

* logic loads on the raw bits
chi1 hi1 0 10f
clo1 lo1 0 10f
chi2 hi2 0 10f
clo2 lo2 0 10f
chi3 hi3 0 10f
clo3 lo3 0 10f
chi4 hi4 0 10f
clo4 lo4 0 10f
cb2 b2 0 10f
cb1 b1 0 10f
cb0 b0 0 10f

.tran 10p 36n
.save v(sup) v(p1) v(p2) v(p1e) v(p2e) v(p1b) v(p2b) v(p2r) v(p2d) v(p2db)
+ v(xsub1.ck) v(xsub2.ck) v(xsub3.ck) v(xflash.ck)
+ v(sp1) v(sz1) v(sn1) v(sp2) v(sz2) v(sn2) v(sp3) v(sz3) v(sn3) v(sp4) v(sz4) v(sn4)
+ i(vclksup)

.control
run
let half = mean(v(sup))/2
let sel1 = v(sp1) + v(sz1) + v(sn1)
let sel2 = v(sp2) + v(sz2) + v(sn2)
let sel3 = v(sp3) + v(sz3) + v(sn3)
let sel4 = v(sp4) + v(sz4) + v(sn4)

* stage 2 samples in p1 behind stage 1, p1 ends near 26 ns
let t1ef = -1
let t1f = -1
let t2r = -1
let t1er = -1
let t1r = -1
let tck2 = -1
let tsel1f = -1
let tsel2r = -1
meas tran t1ef when v(p1e)=half fall=1 td=25n
meas tran t1f when v(p1)=half fall=1 td=25n
meas tran t2r when v(p2)=half rise=1 td=25n
meas tran tck2 when v(xsub2.ck)=half rise=1 td=25n
meas tran tsel1f when sel1=half fall=1 td=25n
meas tran tsel2r when sel2=half rise=1 td=25n
meas tran t1r when v(p1)=half rise=1 td=20n
meas tran t1er when v(p1e)=half rise=1 td=20n

* stage 3 samples in p2 behind stage 2 and the flash behind stage 4, p2 ends near 31 ns
let t2ef = -1
let t2f = -1
let t2er = -1
let t1r2 = -1
let tck3 = -1
let tckf = -1
let tsel2f = -1
let tsel3r = -1
let tsel4f = -1
meas tran t2ef when v(p2e)=half fall=1 td=30n
meas tran t2f when v(p2)=half fall=1 td=30n
meas tran t1r2 when v(p1)=half rise=1 td=30n
meas tran tck3 when v(xsub3.ck)=half rise=1 td=30n
meas tran tckf when v(xflash.ck)=half rise=1 td=30n
meas tran tsel2f when sel2=half fall=1 td=30n
meas tran tsel4f when sel4=half fall=1 td=30n
meas tran tsel3r when sel3=half rise=1 td=30n
meas tran t2er when v(p2e)=half rise=1 td=25n

* stage 1 reset pulse in the p2 that starts near 26 ns
let trr = -1
let trf = -1
let tdr = -1
meas tran trr when v(p2r)=half rise=1 td=25n
meas tran trf when v(p2r)=half fall=1 td=25n
meas tran tdr when v(p2d)=half rise=1 td=25n

let ipow = -1
meas tran ipow avg i(vclksup) from=16n to=36n

let found = t1ef gt 0 and t1f gt 0 and t2r gt 0 and t1er gt 0 and t1r gt 0 and tck2 gt 0 and tsel1f gt 0 and tsel2r gt 0
let found = found and t2ef gt 0 and t2f gt 0 and t2er gt 0 and t1r2 gt 0 and tck3 gt 0 and tckf gt 0
let found = found and tsel2f gt 0 and tsel3r gt 0 and tsel4f gt 0 and trr gt 0 and trf gt 0 and tdr gt 0
if found
  let g = 1e12*(tck2 - t1ef)
  echo "p1_ck_after_pse_ps = $&g"
  let g = 1e12*(tsel1f - tck2)
  echo "p1_prev_sel_fall_after_ck_ps = $&g"
  let g = 1e12*(t1f - t1ef)
  echo "p1_lead_ps = $&g"
  let g = 1e12*(t2r - t1f)
  echo "p1_nonoverlap_ps = $&g"
  let g = 1e12*(tsel2r - t2r)
  echo "p1_sel_rise_after_pa_ps = $&g"
  let g = 1e12*(t2r - tsel1f)
  echo "p1_prev_sel_margin_ps = $&g"
  let g = 1e12*(t1er - t1r)
  echo "p1e_rise_after_p1_ps = $&g"
  let g = 1e12*(tck3 - t2ef)
  echo "p2_ck_after_pse_ps = $&g"
  let g = 1e12*(tckf - t2ef)
  echo "flash_ck_after_pse_ps = $&g"
  let g = 1e12*(tsel2f - tck3)
  echo "p2_prev_sel_fall_after_ck_ps = $&g"
  let g = 1e12*(tsel4f - tckf)
  echo "flash_prev_sel_fall_after_ck_ps = $&g"
  let g = 1e12*(t2f - t2ef)
  echo "p2_lead_ps = $&g"
  let g = 1e12*(t1r2 - t2f)
  echo "p2_nonoverlap_ps = $&g"
  let g = 1e12*(tsel3r - t1r2)
  echo "p2_sel_rise_after_pa_ps = $&g"
  let g = 1e12*(t1r2 - tsel2f)
  echo "p2_prev_sel_margin_ps = $&g"
  let g = 1e12*(t2er - t2r)
  echo "p2e_rise_after_p2_ps = $&g"
  let g = 1e12*(trf - trr)
  echo "p2r_width_ps = $&g"
  let g = 1e12*(trr - t2r)
  echo "p2r_start_after_p2_ps = $&g"
  let g = 1e12*(tdr - trf)
  echo "p2r_to_p2d_ps = $&g"
  let g = -1e3*ipow*mean(v(sup))
  echo "clkgen_power_mw = $&g"
else
  echo "clkgen_gaps: an edge is missing"
end
.endc
.end
