Kenola input-referred noise, an estimate from .noise plus kT/C

* ngspice has no periodic noise analysis, so this is an estimate. The stage-1 amplifier chain is
* held in amplify (SELP) and its differential output noise is integrated by .noise from 100 kHz to
* 20 GHz, then divided by the stage gain of 2. Sampled noise is added as kT/C: the sampler with
* Csh = 1 pF a side (the low end of the range allowed for it, since kenola_sampler is not yet
* drawn) and the stage's own Cs. Stages 2 to 4 repeat stage 1 and are divided by the gain before
* them (2, 4, 8). The res_high_po check below confirms that the kit's resistors make thermal noise
* in .noise, which the amplifier figure relies on.

* resistor check: a lone res_high_po and an ideal 10 kohm reference, each fed by a test current
ichk 0 nchk dc 0 ac 1
xrchk nchk 0 0 sky130_fd_pr__res_high_po_0p35 l=9.07
iref10 0 nref dc 0 ac 1
rref10 nref 0 10k

.include cells/kenola_subadc.spice

* supply, references and bias
vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
vvcm vcms 0 {0.9 + 0}
rvcm vcms vcm 10
vvrefp vrefps 0 dc {0.9 + 0.125} ac 1
rvrefp vrefps vrefp 10
vvrefn vrefns 0 {0.9 - 0.125}
rvrefn vrefns vrefn 10
iiref 0 iref 20u
riref iref 0 1meg
xbias iref ib0 ib1 ib2 ib3 vdd 0 kenola_bias

* stage held in amplify with SELP; control lines through 50 ohm
vhi hi 0 {vdd}
rhi hi ctlhi 50
rlo 0 ctllo 50
rinp vcm inp 50
rinn vcm inn 50
xdut inp inn outp outn vrefp vrefn vcm ib0 ctllo ctlhi ctllo ctlhi ctllo ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac

* load: next stage sampling, crossed, with its sub-ADC in reset
xnext outn outp o2p o2n vrefp vrefn vcm ib1 ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi ctllo ctlhi vdd 0 kenola_mdac
xsubn outn outp vrefp vrefn ctlhi ctllo 0 nsp nspb nsz nszb nsn nsnb nhi nlo vdd 0 kenola_subadc
co2p o2p 0 250f
co2n o2n 0 250f

* plate B floats in amplify; these noiseless 1 Gohm resistors only define its operating point
rdefp xdut.bp xdut.vcmi 1e9 noisy=0
rdefn xdut.bn xdut.vcmi 1e9 noisy=0

.control
set noaskquit

* resistor check: res_high_po noise against 4kTR, with 4kT read from the ideal resistor.
* Each analysis opens a new plot, so results are carried across as variables.
ac lin 1 1e6 1e6
let x = mag(v(nchk))
set rchk = $&x
let x = mag(v(outp) - v(outn))
set gst = $&x
noise v(nchk) ichk lin 1 1e6 1e6
let x = onoise_spectrum
set vchk = $&x
noise v(nref) iref10 lin 1 1e6 1e6
let x = onoise_spectrum
set vref = $&x

* output noise of the chain, integrated from 100 kHz to 20 GHz
noise v(outp,outn) vvrefp dec 20 1e5 2e10
let x = onoise_total
set vout = $&x
setplot const

* Csh 1 pF and Cs 200 fF a side, 1 LSB = 15.625 mV
let csh = 1e-12
let cs = 200e-15
let lsb = 15.625e-3

let fourkt = $vref^2/10e3
let rratio = $vchk/sqrt(fourkt*$rchk)
let kt = fourkt/4
let nsamp2 = 2*kt/csh
let ncs2 = 2*kt/cs
let namp2 = ($vout/$gst)^2
let ntot = sqrt(nsamp2 + (ncs2 + namp2)*(1 + 1/4 + 1/16 + 1/64))
let ampuv = 1e6*sqrt(namp2)
let totuv = 1e6*ntot
let nlsb = ntot/lsb

* print only from a resistor that makes its thermal noise and a positive figure
if rratio > 0.9
  if rratio < 1.1
    if nlsb > 0
      echo "res_noise_ratio = $&rratio"
      echo "amp_noise_uv = $&ampuv"
      echo "total_noise_uv = $&totuv"
      echo "note: input_noise_lsb is an estimate from .noise plus kT/C"
      echo "input_noise_lsb = $&nlsb"
    end
  end
else
  echo "noise: res_high_po noise check failed, ratio $&rratio, no figure"
end
.endc

.end
