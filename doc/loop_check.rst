Local loop of the residue amplifier, broken at M5's gate
========================================================

The broken loop is simulated on the schematic, because no source can be inserted in the loop of an
extracted netlist. The amp_loop figures beside it come from signoff/kenola.toml with the same
cells, so the two columns differ by the method alone while the stage core is simulated as a
schematic. The local loop of the residue amplifier (OUT, the string, X, M2's drain current, Y,
M5's gate, OUT) is broken at the gate of the common-source device M5 on each side, in a copy of the
amplifier written at run time in which only M5's gate leaves its net yp (xm5p), yn (xm5n). The Miller capacitor
stays on Y. The copy is simulated inside kenola_mdac with the next stage and its sub-ADC as load,
biased as in amp_loop.

Middlebrook's double injection is used. A series voltage and then a shunt current are injected at
M5's gate, and the two return ratios Tv and Ti give the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2),
which holds although M5's gate capacitance loads Y. The margin is the distance of the phase of T from
the nearest odd multiple of 180 deg where T crosses 0 dB. This reading also holds for the common-mode
loop, which broken at M5's gate also holds the CMFB through the string centre. Its phase lies near
180 deg far below the crossover, so the deck checks the sign of the loop at 10 Hz in the
differential mode only.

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
broken loop, differential (deg)           67.39    66     
amp_loop, differential (deg)              68.87    69.81  
broken loop, common mode (deg)            65.68    65.17  
amp_loop, common mode (deg)               66.74    68.8   
closed-loop step, differential (deg)      68.87    69.81  
closed-loop step, common mode (deg)       66.74    68.8   
step undershoot over peak, differential   0.02077  0.01544
step undershoot over peak, common mode    0.03452  0.02118
loop gain at 10 kHz, differential (dB)    40.76    44.84  
loop gain at 10 kHz, common mode (dB)     49.91    53.4   
unity-gain frequency, differential (MHz)  517.4    636.3  
unity-gain frequency, common mode (MHz)   483      588.7  
========================================  =======  =======

The broken-loop figures come from `python3 -m kenola.loop_check`, which runs `signoff sim
benches/loop_check.toml loop_check --corner tt,ss_cold`, and the amp_loop figures from `signoff sim
signoff/kenola.toml amp_loop --corner tt,ss_cold` in the same call. This file is written by `make
loop-check` and is not edited by hand.
