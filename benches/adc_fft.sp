Kenola whole converter, 128-sample coherent FFT at 100 MS/s
.include cells/kenola_subadc.spice
.include cells/kenola_flash.spice
.include cells/kenola_adc.spice
.include benches/reference.inc

* fin = 25/128 fs, so 128 samples hold exactly 25 periods
.param fs = 100e6
.param fin = {25/128*fs}
.param amp = 0.25

* supply, 0.5 ohm
vvdd vdds 0 {vdd}
rvdd vdds vdda 0.5

* references, 10 ohm each
vvcm vcms 0 {0.9 + 0}
rvcm vcms vcm 10
vvrefp vrefps 0 {0.9 + 0.125*kref}
rvrefp vrefps vrefp 10
vvrefn vrefns 0 {0.9 - 0.125*kref}
rvrefn vrefns vrefn 10

* bias current into the chip, 1 Mohm shunt
iiref 0 iref 20u
riref iref 0 1meg

* clock, 50 ohm, 100 ps edges
vclk clks 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clks clk 50

* differential input, 50 ohm each side
vinp vinps 0 sin({0.9 + 0} {amp} {fin} 0 0 0)
vinn vinns 0 sin({0.9 + 0} {-amp} {fin} 0 0 0)
rinp vinps vinp 50
rinn vinns vinn 50

xadc vinp vinn clk iref vrefp vrefn vcm hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 b2 b1 b0 vdda 0 kenola_adc

* raw bits into a small logic load each
chi1 hi1 0 5f
clo1 lo1 0 5f
chi2 hi2 0 5f
clo2 lo2 0 5f
chi3 hi3 0 5f
clo3 lo3 0 5f
chi4 hi4 0 5f
clo4 lo4 0 5f
cb2 b2 0 5f
cb1 b1 0 5f
cb0 b0 0 5f

* reset of the alignment logic, asserted over the first three CLK rising edges
vrst rst_n 0 pwl(0 0 32n 0 32.1n {vdd})

* the logic reads the raw bits from 1 ns on, so that its inputs are fixed in the operating point;
* where that point took the transient fallback, every new analog solution moved the bits, and the
* analog and logic solutions alternated without end
vlogic_en logic_en 0 pwl(0 0 1n 0 1.1n 1)
bgate_hi1 hi1_g 0 v = v(hi1)*v(logic_en)
bgate_lo1 lo1_g 0 v = v(lo1)*v(logic_en)
bgate_hi2 hi2_g 0 v = v(hi2)*v(logic_en)
bgate_lo2 lo2_g 0 v = v(lo2)*v(logic_en)
bgate_hi3 hi3_g 0 v = v(hi3)*v(logic_en)
bgate_lo3 lo3_g 0 v = v(lo3)*v(logic_en)
bgate_hi4 hi4_g 0 v = v(hi4)*v(logic_en)
bgate_lo4 lo4_g 0 v = v(lo4)*v(logic_en)
bgate_b2 b2_g 0 v = v(b2)*v(logic_en)
bgate_b1 b1_g 0 v = v(b1)*v(logic_en)
bgate_b0 b0_g 0 v = v(b0)*v(logic_en)

* alignment logic, Icarus under d_cosim; its inputs are read at vdd/2
abits [clk rst_n hi1_g lo1_g hi2_g lo2_g hi3_g lo3_g hi4_g lo4_g b2_g b1_g b0_g]
+ [clk_d rst_n_d hi1_d lo1_d hi2_d lo2_d hi3_d lo3_d hi4_d lo4_d b2_d b1_d b0_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aalign [clk_d rst_n_d hi1_d lo1_d hi2_d lo2_d hi3_d lo3_d hi4_d lo4_d b2_d b1_d b0_d]
+ [d5_d d4_d d3_d d2_d d1_d d0_d] kenola_align
* d appears 200 ps after its clock edge, twice the step ceiling. A shorter delay lets d_cosim cut
* steps back, and with trtol at 7 that turns Icarus' time back, an error that voids the run.
.model kenola_align d_cosim simulation="ivlng" sim_args=["kenola_align.vvp"] delay=200p
acode [d5_d d4_d d3_d d2_d d1_d d0_d] [d5 d4 d3 d2 d1 d0] logic_out
* an unknown code out of the logic, before its reset, reads as 0 V, so that it moves no analog node
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p

* klu cuts factoring and solving from 1150 to 240 s a corner and leaves the figures as they were
* the step follows the truncation error under a 100 ps ceiling, which moved sndr at tt by 0.14 dB
.options method=gear klu

* the raw bits start low, as after the comparators' reset; without that start gmin stepping
* failed at tt on the drawn cores
.nodeset v(hi1)=0 v(lo1)=0 v(hi2)=0 v(lo2)=0 v(hi3)=0 v(lo3)=0 v(hi4)=0 v(lo4)=0 v(b2)=0 v(b1)=0 v(b0)=0
.control
* where neither gmin nor source stepping finds the operating point, the transient one is held
* to 100 ns in 100 ps steps; its default (10 us in 100 ns steps) ran for over 27 minutes at
* ss_hot, and the records start after the warm-up cycles of the run
optran 1 1 1 1e-10 1e-7 0
* the logic is compiled into this run's folder before every run, and a failed compile stops it
shell sh $ROOT/tb/kenola_align_cosim.sh $ROOT

* XSPICE devices make ngspice lower trtol from 7 to 1, which doubles the CPU time; the logic
* only reads the converter, so the converter keeps its own step control
set xtrtol=7

save clk v(xadc.p1e) hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 b2 b1 b0 vdds vrefps vrefns vcms iref i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) d5 d4 d3 d2 d1 d0
save i(v.xadc.vstage_vdd) i(v.xadc.vstage_vrefp) i(v.xadc.vstage_vrefn) i(v.xadc.vstage_vcm)
save i(v.xadc.vcomp_vdd) i(v.xadc.vcomp_vrefp) i(v.xadc.vcomp_vrefn) i(v.xadc.vcomp_vcm)
save i(v.xadc.vclock_vdd) i(v.xadc.vbias_vdd)
tran 20p 1.37u 0 100p
rusage all

* power over the 128 recorded cycles, supply and references together
let psup = -v(vdds)*i(vvdd) - v(vrefps)*i(vvrefp) - v(vrefns)*i(vvrefn) - v(vcms)*i(vvcm) + v(iref)*20u
meas tran pavg avg psup from=50n to=1330n
if pavg > 0
  let pmw = pavg*1e3
  echo "power_mw = $&pmw"
end

* the same power by group, from the ammeters in kenola_adc
* each group's current is charged at the source voltage, so the source resistors' loss falls
* into the groups and the four add up to power_mw
let pstages = v(vdds)*i(v.xadc.vstage_vdd) + v(vrefps)*i(v.xadc.vstage_vrefp) + v(vrefns)*i(v.xadc.vstage_vrefn) + v(vcms)*i(v.xadc.vstage_vcm)
let pcomparators = v(vdds)*i(v.xadc.vcomp_vdd) + v(vrefps)*i(v.xadc.vcomp_vrefp) + v(vrefns)*i(v.xadc.vcomp_vrefn) + v(vcms)*i(v.xadc.vcomp_vcm)
let pclock = v(vdds)*i(v.xadc.vclock_vdd)
let pbias = v(vdds)*i(v.xadc.vbias_vdd) + v(iref)*20u
meas tran pstagesavg avg pstages from=50n to=1330n
meas tran pcomparatorsavg avg pcomparators from=50n to=1330n
meas tran pclockavg avg pclock from=50n to=1330n
meas tran pbiasavg avg pbias from=50n to=1330n
let stagesmw = pstagesavg*1e3
let comparatorsmw = pcomparatorsavg*1e3
let clockmw = pclockavg*1e3
let biasmw = pbiasavg*1e3
echo "power_stages_mw = $&stagesmw"
echo "power_comparators_mw = $&comparatorsmw"
echo "power_clock_mw = $&clockmw"
echo "power_bias_mw = $&biasmw"

set wr_singlescale
set wr_vecnames
wrdata adc_bits.txt v(xadc.p1e) clk hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 b2 b1 b0 d5 d4 d3 d2 d1 d0
.endc
.end
