Local loop of the residue amplifier, broken at M5's gate
========================================================

The broken loop is simulated on the schematic, because no source can be inserted in the loop of an
extracted netlist. The amp_loop figures beside it come from signoff/kenola.toml, which simulates the
drawn core's own extracted netlist, so the two columns differ by the drawn wiring as well as by the
method. The local loop of the residue amplifier (X, M2's drain current, Y, M5's gate,
X) is broken at the gate of the return device M5 on each side, in a copy of the amplifier written at
run time in which only M5's gate leaves its net yp (xm5p), yn (xm5n). M6 keeps its gate on Y. The copy is
simulated inside kenola_mdac with the next stage and its sub-ADC as load, biased as in amp_loop.

Middlebrook's double injection is used. A series voltage and then a shunt current are injected at
M5's gate, and the two return ratios Tv and Ti give the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2),
which holds although M5's gate capacitance loads Y. The margin is the distance of the phase of T from
the nearest odd multiple of 180 deg where T crosses 0 dB. This reading also holds for the common-mode
loop, whose broken-loop phase rises from 0 to about +90 deg between 1 kHz and 100 kHz as its
magnitude falls, the sign of an open-loop pole in the right half plane. The closed loop is stable
there, because T is far above 0 dB at that pole.

The same deck then closes the loop and steps a 5 uA current into X, in common mode and then
differentially. The closed loop at X rings as a damped band-pass, so the ratio of the first
undershoot to the first peak, both taken from the level 9 ns after the step, gives zeta and the
margin of the equivalent two-pole loop. A loop of 76 deg or more (zeta of 1) shows no undershoot. The
common-mode response also has a slow tail, so its step figure depends on the 9 ns window and is a
cross-check only.

========================================  =======  =======
figure                                    tt       ss_cold
========================================  =======  =======
broken loop, differential (deg)           69.11    71.54  
amp_loop fit, differential (deg)          68.69    69.02  
broken loop, common mode (deg)            70.84    71.83  
amp_loop fit, common mode (deg)           71.88    71.61  
closed-loop step, differential (deg)      63.3     63.27  
closed-loop step, common mode (deg)       63.49    59.79  
step undershoot over peak, differential   0.06034  0.06057
step undershoot over peak, common mode    0.05882  0.08955
loop gain at 10 kHz, differential (dB)    40.76    44.84  
loop gain at 10 kHz, common mode (dB)     49.91    53.4   
unity-gain frequency, differential (MHz)  475.5    581.3  
unity-gain frequency, common mode (MHz)   450.1    544.5  
========================================  =======  =======

The broken-loop figures come from `python3 -m kenola.loop_check`, which runs `signoff sim
benches/loop_check.toml loop_check --corner tt,ss_cold`, and the amp_loop figures from `signoff sim
signoff/kenola.toml amp_loop --corner tt,ss_cold` in the same call. This file is written by `make
loop-check` and is not edited by hand.
