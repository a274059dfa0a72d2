Kenola whole converter on transistors, raw bits of a long record at any clock

* kenola.converter_runs fills the @...@ fields: adc_150 with a sine near Nyquist at 150 MS/s,
* ramp_inl with one chunk of a slow ramp at 100 MS/s. the codes come from the raw bits through
* the correction reference, which the alignment logic matches in adc_fft, so the logic is left out.
.include @header@
.include @netlist@
.include @root@/cells/kenola_subadc.spice
.include @root@/cells/kenola_flash.spice
.include @root@/cells/kenola_adc.spice

.param kref = 0.955

* supply, 0.5 ohm
vvdd vdds 0 {vdd}
rvdd vdds vdda 0.5

* references, 10 ohm each; scaled by the stage-1 charge-sharing ratio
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
vclk clks 0 pulse(0 {vdd} @clock_delay@ 100p 100p @clock_width@ @period@)
rclk clks clk 50

* differential input, 50 ohm each side
vinp vinps 0 @input_p@
vinn vinns 0 @input_n@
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

.options method=gear klu
.control
set noaskquit
set num_threads=1
save v(xadc.p1e) hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 b2 b1 b0
tran 20p @stop@ 0 100p
rusage time
set wr_singlescale
set wr_vecnames
wrdata @dir@/adc_bits.txt v(xadc.p1e) hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 b2 b1 b0
.endc
.end
