Wiring of X, Y and plate B over the plan's budgets
==================================================

Symptom
  The first hand-drawn amplifier (``python3 layout/kenola_amp.py``, then ``signoff extract`` of
  that cell alone and the sum of every capacitor on each net) put 138 fF on X, 52 fF on Y, 52 fF
  on OUT and 13.7 fF on the follower's gate, against the plan's budgets of 60, 30, 50 and 3 fF
  (plate B, of which the amplifier's gate is a part).

Cause
  Most of it lay inside the device blocks: the metal-1 source and drain straps of M2 and M2c side
  by side (27 fF from X to D), those of M1c (26 fF from X to S1), the follower's n-well on X, the
  Miller capacitor's fringe and the K gates beside the Y columns.

Attempts
  X, Y, OUT and the gate in fF on the p half, from the extraction of the amplifier alone after
  each change:

  ==  ==========================================================  =========================
  No  Change                                                      X / Y / OUT / gate
  ==  ==========================================================  =========================
  0   first drawing                                               137.9 / 51.6 / 51.7 / 13.7
  1   M2 and M2c as one stacked diffusion, D contacted once a     113.0 / 46.4 / 51.6 / 10.6
      column and tied in metal 2, no straps
  2   Y columns of the stack and M1c's X drains on local          87.2 / 38.1 / 51.6 / 10.0
      interconnect with metal-1 stubs
  3   M5 and M4 drains and M3c's Y drains on local interconnect   87.2 / 35.2 / 36.0 / 10.0
  4   follower well tap 6 um, the well stepped in below it        86.1 / 35.2 / 36.0 / 10.0
  5   nulling resistor beside the string's dummy end, next to     86.1 / 35.2 / 31.9 / 10.0
      the OUT bus
  6   Miller capacitor turned to face the Y bus and moved above   86.1 / 32.4 / 31.9 / 10.0
      M3, beside M3c
  7   M3c's sources on local interconnect                         86.1 / 31.8 / 31.9 / 10.0
  8   M7 with one tap column and a minimum well                   83.6 / 31.8 / 31.9 / 10.0
  9   X bar below the Y stubs, Y riser at the outer end of M5's   83.2 / 31.4 / 31.9 / 10.0
      gate
  ==  ==========================================================  =========================

  Two more changes were measured and dropped: M1c's sources on local interconnect (2 fF off X for
  series resistance on S1) and the stack's X columns without metal 1 (1.6 fF off the gate for
  source resistance on the follower). A straight X feed down through the string shorted X to XC
  in LVS and gained nothing once mended.

Fix
  Not met for X, Y and plate B; the row ``wiring`` stands in signoff/pending. In the whole drawn
  core (``make wiring``) X is 85.0 fF, Y 31.6 fF, OUT 41.3 fF, plate A 25.6 fF and plate B 18.1 fF.
  The X and plate-B budgets are below what the present devices bring by themselves: the
  follower's well is about 27 fF, M1c's coupling 25 fF, and the follower's own sideways coupling
  from its source columns to its gates 5.4 fF of plate B (the MDAC core layout, Wiring against its
  budget). The settling, margin and gain rows are met on the extracted core with this wiring, and
  the gain is trimmed for it.
