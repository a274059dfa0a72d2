Bias stayed off at ss_cold
==========================

Symptom
  In benches/mdac_startup.sp at ss_cold the IBIAS pin stayed at 0 V and the stage did not reach its operating point (schematic).

Cause
  The cascodes of the IBIAS diode and of the NMOS bias feed took their gate from VBPC, and VBPC is made by a sink that needs the NMOS bias. With VBPC near VDD all three stayed off. A small start-up device only moved the circuit to a second, partly biased state.

Fix
  Both cascode gates are grounded. They still hold the mirror devices near 0.6 V of vsd, close enough to M1, and nothing in the bias needs VBPC to start. Start-up now takes 0.04 to 0.19 us after the ramp.
