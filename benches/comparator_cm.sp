Kenola sub-ADC comparator, threshold against input common mode

* The comparator of the +0.125 V threshold, with its taps at VCM and a residue line whose common
* mode is stepped. The differential input ramps by 2 mV a cycle and the threshold is the first
* cycle that decides high.

vsup sup 0 {vdd}
rsup sup vdd 0.5
vck cks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rck cks ck 50

* taps as the ladder gives them
vtp tp 0 {0.9 + 0.0625}
vtn tn 0 {0.9 - 0.0625}
rtp tp tapp 3.3k
rtn tn tapn 3.3k
ctp tapp 0 250f
ctn tapn 0 250f

* residue line through the amplifier output impedance
vc cs 0 {0.9 + 0}
bip inps 0 v = v(cs) + (0.05 + 0.002*floor(time/10n))/2
bin inns 0 v = v(cs) - (0.05 + 0.002*floor(time/10n))/2
rinp inps inp 1.1k
rinn inns inn 1.1k
cinp inp 0 260f
cinn inn 0 260f

xdut inp inn tapp tapn ck outp outn vdd 0 kenola_comparator

.control
set noaskquit
foreach c 800 850 875 900 925 950
  alter vc dc = $c*1e-3
  tran 20p 1250n
  let tx = 1
  meas tran tx when v(outp)=0.9 rise=1 from=25n
  if tx < 1
    let th = (0.05 + 0.002*floor(tx/10n - 0.5))*1000
    set name = threshold_cm{$c}_mv
    echo "$name = $&th"
  else
    echo "comparator_cm: no decision at common mode $c mV"
  end
end
.endc

.end
