Residue settling of the drawn reference amplifier
=================================================

Symptom
  On the first extraction of the hand-drawn core, mdac_settle gave 0.53 % at tt against the
  specification's 0.4 % and 0.30 % on the schematic without wiring (``signoff sim`` of
  signoff/kenola.toml, mdac_settle, on a trial extraction with the stage bias still a schematic).
  The first extraction of the whole drawn core gave 0.50 % at tt and 0.68 % at ff_hot.

Cause
  The level-shift node K, the gate of the follower's cascode M2c, carries 23 fF of wiring (to VSS,
  Y, X, KR and VBN) and is driven by the diode M7 at 41 uA, so it follows X late and M2c's drain
  current into Y lags during the step. Removing the extracted capacitors of one node group at a
  time from the trial netlist gave 0.58 % without X's, 0.33 % without Y's, 0.55 % without OUT's,
  0.60 % without plate A's and 0.55 % without plate B's, but 0.18 % without K's and KR's (0.42 %
  without K's to VSS alone, 0.35 % without K to Y alone).

Attempts
  All on the trial extraction at tt, error_pct of mdac_settle and the least margin of amp_loop:

  ==  ==================================================  ===========  ===========
  No  Change                                              Error, %     Margin, deg
  ==  ==================================================  ===========  ===========
  -   as drawn                                            0.528        66.1
  1   Miller capacitor 6 by 6 um                          0.421        61.5
  2   Miller capacitor 5.5 by 5.5 um                      0.394        58.5
  3   nulling resistor L 2.2 um                           0.674        66.5
  4   as 1 with the nulling resistor L 2.2 um             0.434        64.3
  5   100 fF from X to K                                  0.677        60.5
  6   M7s 40 um, so M7 carries 82 uA                      0.083        62.9
  7   as 6 with RK halved, so RK drops 0.22 V again       0.167        65.6
  ==  ==================================================  ===========  ===========

  Attempts 1 to 4 trade margin for speed on the compensation, and only 2 met the row, at a margin
  under the plan's 60 deg. The level shift was changed instead. Attempt 6 doubled RK's drop to
  0.44 V, which leaves M2c's source-drain voltage near 0.1 V, so attempt 7 was taken. On the whole
  drawn core attempt 7 gave 0.174 % at tt and 0.104 % at ff_hot (margins 65.5 and 61.2 deg), and
  with M7 widened to 52 um as well, to keep it at the M2c density, 0.190 % and 0.160 %.

Fix
  M7s is 40/1 um in four fingers and RK is a res_high_po_0p69 unit of 5.24 um, half the
  resistance of the former 0p35 unit of 5.31 um (a shorter 0p35 unit broke Magic's licon.1c rule).
  The drawn core then gave 0.180 %, 0.265 % and 0.139 % at tt, ss_hot and ff_hot and a least
  margin of 65.7, 66.0 and 60.8 deg (own runs of the two benches on the extraction of 3ddafc7).
  The extra 41 uA of each level shift was first taken from the arm, and the CMFB made it up:
  its current into XC rose from 86 uA (make signoff on 72ee039) to 121 uA at tt (amp_dc, schematic of
  kenola_amp, own run). M1a was
  therefore widened from 346 to 380.6 um, which brought it back to 58 uA at tt and 35 to 65 uA
  over the corners, and kept the settling at 0.171 %, 0.151 %, 0.248 % and 0.133 % at the four
  corners (mdac_settle in make signoff on 270c34f, extracted core). At ss_hot the M1 stack then
  sits 19 mV into the linear region (amp_dc's least headroom, the same run).
