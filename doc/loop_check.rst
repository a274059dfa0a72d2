Local loop of the residue amplifier, broken at M5's gate
========================================================

The broken loop is simulated on the schematic, because no source can be inserted in the loop of an
extracted netlist. Its amplifier carries the drawn core's extracted wiring of X, Y and OUT, each
net's whole capacitance lumped to VSS (XP 85.0 fF, XN 84.1 fF, YP 31.6 fF, YN 31.6 fF, OUTP 41.3 fF, OUTN 40.4 fF). The amp_loop figures beside it come from
signoff/kenola.toml, which simulates the extracted core itself. The local loop of the residue amplifier (OUT, the string, X, M2's drain current, Y,
M5's gate, OUT) is broken at the gate of the common-source device M5 on each side, in a copy of the
amplifier written at run time in which only M5's gate leaves its net yp (xm5p), yn (xm5n). The Miller capacitor
stays on Y. The copy is simulated inside kenola_mdac with the next stage and its sub-ADC as load,
biased as in amp_loop.

Middlebrook's double injection is used. A series voltage and then a shunt current are injected at
M5's gate, and the two return ratios Tv and Ti give the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2),
which holds although M5's gate capacitance loads Y. The margin is the distance of the phase of T from
the nearest odd multiple of 180 deg where T crosses 0 dB. A 1 uF capacitor on the CMFB's node A
holds Ic still in this deck and in amp_loop, so the common-mode figures are those of the local loop
alone; the CMFB's slow motion had taken the undershoot out of amp_loop's common-mode step at
ss_cold. The common-mode loop broken at M5's gate reads near 180 deg far below its crossover with
the CMFB held too, for a cause that was not found, so the deck checks the sign of the loop at
10 Hz in the differential mode only.

The same deck then closes the loop and steps a 5 uA current into X, in common mode and then
differentially. The closed loop at X rings as a damped band-pass, so the ratio of the first
undershoot to the first peak, both taken from the level 9 ns after the step, gives zeta and the
margin of the equivalent two-pole loop. A loop of 76 deg or more (zeta of 1) shows no undershoot.
amp_loop reads its margins by this step on the stage in kenola_mdac with the unbroken amplifier, so
it runs on an extracted core too. Its earlier reading, from the -3 dB points of the closed loop's ac
response at X, was 6 to 7 deg above the broken loop in common mode on this amplifier.

========================================  =======  =======
figure                                    tt       ss_cold
========================================  =======  =======
broken loop, differential (deg)           67.98    64.88  
amp_loop, differential (deg)              68.53    69.34  
broken loop, common mode (deg)            67.59    64.7   
amp_loop, common mode (deg)               67.12    69.38  
closed-loop step, differential (deg)      68.94    69.75  
closed-loop step, common mode (deg)       67.4     68.69  
step undershoot over peak, differential   0.02032  0.01574
step undershoot over peak, common mode    0.03008  0.02184
loop gain at 10 kHz, differential (dB)    41       44.72  
loop gain at 10 kHz, common mode (dB)     52.34    56.2   
unity-gain frequency, differential (MHz)  530.6    641.3  
unity-gain frequency, common mode (MHz)   499.4    601.3  
========================================  =======  =======

The CMFB loop is broken in the same way at the gate of xmic, the PMOS that drives Ic into the
string centre, in a copy of kenola_cmfb in which only that gate leaves its net A. Its margin is set
beside cmfb_loop's second-order fit of the output common mode's response to VCM, and beside
bias_loop's closed-loop step, a current step into the string centre read at the output common mode.

=================================  =====  =======
figure                             tt     ss_cold
=================================  =====  =======
broken loop (deg)                  86.79  83.11  
bias_loop, closed-loop step (deg)  66.87  68.3   
cmfb_loop, ac fit (deg)            66.16  56.91  
loop gain at 10 Hz (dB)            26.91  29.59  
unity-gain frequency (MHz)         4.381  7.304  
=================================  =====  =======

The broken-loop figures come from `python3 -m kenola.loop_check`, which runs `signoff sim
benches/loop_check.toml loop_check --corner tt,ss_cold` and `... cmfb_check`, and the amp_loop,
cmfb_loop and bias_loop figures from `signoff sim signoff/kenola.toml BENCH --corner tt,ss_cold` in
the same call. This file is written by `make loop-check` and is not edited by hand.
