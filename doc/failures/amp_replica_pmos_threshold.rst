Arm replica starved by standard-threshold PMOS
==============================================

Symptom
  In the first stage bias of the reference amplifier, Q stayed at 1.32 V against XR at 1.19 V, and the arm current was 367 uA against the 267 uA intended (own operating-point runs of kenola_stagebias at tt, schematic).

Cause
  The error amplifier had pfet_01v8 loads and drove M1b and its replica in pfet_01v8. At these current densities pfet_01v8 needs about 1.0 to 1.1 V of gate drive, since its threshold reads near 1.0 V at tt in the kit. VBP therefore sat near 0.63 V, under the pair's tail at 0.5 V, so the pair was in triode and had no gain left to hold Q at XR.

Fix
  M1b, its replica xma and the error amplifier's loads are pfet_01v8_lvt. VBP now sits near 1.2 V at tt and 0.93 V at ss_cold, and Q follows XR within 3 to 4 mV (same runs, schematic).
