Kenola stage 1 in the converter, gain from the held sample H to its residue

.include cells/kenola_subadc.spice
.include cells/kenola_flash.spice
.include cells/kenola_adc.spice
.include benches/reference.inc

* supply, references, bias and clock as the whole-converter bench drives them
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

* 18 differential levels from -0.48 to +0.47 V at common mode VCM, one a period, each changed
* 2 ns into the track phase; the first is held through 24 periods of warm-up, in which the stage
* bias settles from its operating point to its switching average within a millivolt
vinp vinps 0 pwl(0 {0.9 - 0.24000}
+ 256.9n {0.9 - 0.24000} 257n {0.9 - 0.21206}
+ 266.9n {0.9 - 0.21206} 267n {0.9 - 0.18412}
+ 276.9n {0.9 - 0.18412} 277n {0.9 - 0.15618}
+ 286.9n {0.9 - 0.15618} 287n {0.9 - 0.12824}
+ 296.9n {0.9 - 0.12824} 297n {0.9 - 0.10029}
+ 306.9n {0.9 - 0.10029} 307n {0.9 - 0.07235}
+ 316.9n {0.9 - 0.07235} 317n {0.9 - 0.04441}
+ 326.9n {0.9 - 0.04441} 327n {0.9 - 0.01647}
+ 336.9n {0.9 - 0.01647} 337n {0.9 + 0.01147}
+ 346.9n {0.9 + 0.01147} 347n {0.9 + 0.03941}
+ 356.9n {0.9 + 0.03941} 357n {0.9 + 0.06735}
+ 366.9n {0.9 + 0.06735} 367n {0.9 + 0.09529}
+ 376.9n {0.9 + 0.09529} 377n {0.9 + 0.12324}
+ 386.9n {0.9 + 0.12324} 387n {0.9 + 0.15118}
+ 396.9n {0.9 + 0.15118} 397n {0.9 + 0.17912}
+ 406.9n {0.9 + 0.17912} 407n {0.9 + 0.20706}
+ 416.9n {0.9 + 0.20706} 417n {0.9 + 0.23500})
vinn vinns 0 pwl(0 {0.9 + 0.24000}
+ 256.9n {0.9 + 0.24000} 257n {0.9 + 0.21206}
+ 266.9n {0.9 + 0.21206} 267n {0.9 + 0.18412}
+ 276.9n {0.9 + 0.18412} 277n {0.9 + 0.15618}
+ 286.9n {0.9 + 0.15618} 287n {0.9 + 0.12824}
+ 296.9n {0.9 + 0.12824} 297n {0.9 + 0.10029}
+ 306.9n {0.9 + 0.10029} 307n {0.9 + 0.07235}
+ 316.9n {0.9 + 0.07235} 317n {0.9 + 0.04441}
+ 326.9n {0.9 + 0.04441} 327n {0.9 + 0.01647}
+ 336.9n {0.9 + 0.01647} 337n {0.9 - 0.01147}
+ 346.9n {0.9 - 0.01147} 347n {0.9 - 0.03941}
+ 356.9n {0.9 - 0.03941} 357n {0.9 - 0.06735}
+ 366.9n {0.9 - 0.06735} 367n {0.9 - 0.09529}
+ 376.9n {0.9 - 0.09529} 377n {0.9 - 0.12324}
+ 386.9n {0.9 - 0.12324} 387n {0.9 - 0.15118}
+ 396.9n {0.9 - 0.15118} 397n {0.9 - 0.17912}
+ 406.9n {0.9 - 0.17912} 407n {0.9 - 0.20706}
+ 416.9n {0.9 - 0.20706} 417n {0.9 - 0.23500})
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

* the raw bits start low, as after the comparators' reset
.nodeset v(hi1)=0 v(lo1)=0 v(hi2)=0 v(lo2)=0 v(hi3)=0 v(lo3)=0 v(hi4)=0 v(lo4)=0 v(b2)=0 v(b1)=0 v(b0)=0
.control
* where neither gmin nor source stepping finds the operating point, the transient one is held
* to 100 ns in 100 ps steps, as in the whole-converter bench
optran 1 1 1 1e-10 1e-7 0
save v(xadc.hp) v(xadc.hn) v(xadc.o1p) v(xadc.o1n) v(xadc.p1e) v(xadc.p2e) v(xadc.s1p) v(xadc.s1n)
tran 20p 442n 0 20p
rusage all
set wr_singlescale
set wr_vecnames
wrdata stage1_front.txt v(xadc.hp) v(xadc.hn) v(xadc.o1p) v(xadc.o1n) v(xadc.p1e) v(xadc.p2e) v(xadc.s1p) v(xadc.s1n)
.endc
.end
