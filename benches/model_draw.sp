Kenola model, one mismatch draw: stage amplifiers, plate-B loads, noise, thresholds

* kenola.model fills the @...@ fields and runs this deck once per invocation. every stage and
* comparator block is its own instance, so each gets its own mismatch draw.
.include @header@
.include @netlist@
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

* bias
iiref 0 iref 20u
riref iref 0 1meg
xbias iref ib1 ib2 ib3 ib4 vdd 0 kenola_bias

* stage k amplifies with the middle DAC level; its plate B is forced about its own vcmi by the
* swept vd
vhi hi 0 {vdd}
rhi hi ctlhi 50
rlo 0 ctllo 50
rin cm stin 50
vvd vd 0 dc 0 ac 1
bb1p xs1.bp 0 v = v(xs1.vcmi) + v(vd)/2
bb1n xs1.bn 0 v = v(xs1.vcmi) - v(vd)/2
bb2p xs2.bp 0 v = v(xs2.vcmi) + v(vd)/2
bb2n xs2.bn 0 v = v(xs2.vcmi) - v(vd)/2
bb3p xs3.bp 0 v = v(xs3.vcmi) + v(vd)/2
bb3n xs3.bn 0 v = v(xs3.vcmi) - v(vd)/2
bb4p xs4.bp 0 v = v(xs4.vcmi) + v(vd)/2
bb4n xs4.bn 0 v = v(xs4.vcmi) - v(vd)/2

* each stage loads the one before through its closed input gates, crossed as in the converter;
* plate B is forced, so the load is plate A, Cs and the gates as while sampling
xs1 stin stin o1p o1n refp refn cm ib1 ctllo ctlhi ctllo ctllo ctlhi ctlhi ctllo ctllo ctlhi vdd 0 kenola_mdac
xs2 o1n o1p o2p o2n refp refn cm ib2 ctlhi ctllo ctllo ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
xs3 o2n o2p o3p o3n refp refn cm ib3 ctlhi ctllo ctllo ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
xs4 o3n o3p o4p o4n refp refn cm ib4 ctlhi ctllo ctllo ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac

* the flash's input network on stage 4, two sub-ADC comparator inputs and the converter's
* inter-stage wiring on every output
xcf4p o4p 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcm4p o4p 0 sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
xcf4n o4n 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcm4n o4n 0 sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
co1p o1p 0 35f
co1n o1n 0 35f
co2p o2p 0 35f
co2n o2n 0 35f
co3p o3p 0 35f
co3n o3n 0 35f
co4p o4p 0 35f
co4n o4n 0 35f

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at zero input: capacitances at plate B
op
@op_lines@

* amplifier transfer against the differential input at plate B
dc vvd -0.3 0.3 0.02
wrdata @dir@/model_dc.txt @dc_vectors@

* stage-1 output noise against its own input at plate B
ac lin 1 1e6 1e6
let x = mag(v(o1p) - v(o1n))
echo "noise_gain = $&x"
noise v(o1p,o1n) vvd dec 10 1e5 2e10
let x = onoise_total
echo "noise_out_v = $&x"
setplot const

* comparator thresholds, in the circuit of their own deck
source @dir@/model_thresholds.cir
tran 20p @tran_stop@ 0 100p
rusage time
let half = mean(v(sup))/2
let unclear = 0
let k = 0
while k lt @cycles@
  let tw = 5e-9 + k*10e-9
  foreach out h1 l1 h2 l2 h3 l3 h4 l4 fb2 fb1 fb0
    meas tran y find v($out) at=tw
    if abs(y - half) lt 0.6*half
      let unclear = unclear + 1
    end
  end
  let k = k + 1
end
echo "unclear_decisions = $&unclear"
let tend = @cycles@*10e-9 + 4e-9
foreach name xq1.sh xq1.sl xq2.sh xq2.sl xq3.sh xq3.sl xq4.sh xq4.sl f2 f1 f0
  meas tran t find v($name) at=tend
  echo "threshold $name = $&t"
end
.endc
.end
