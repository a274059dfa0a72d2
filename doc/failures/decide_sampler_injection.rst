Sampler hold node carries the input gate's charge
=================================================

Symptom
  Without dummies, the differential voltage on HP and HN in hold was 1.12 to 1.15 times the input sampled at P1E falling, and their common mode sat 36 mV (ss_cold) to 121 mV (ff_hot) above it (schematic, 80 fF on each hold node, clock generator on the sampler). In the converter, stage 1 took H at a common mode of 0.968 V at tt and 1.005 V at ff_hot, and its gain from H to its residue was 1.941 at ff_hot against the limit of 1.95 (1.985 at tt, 2.013 at ss_cold, 1.996 at ss_hot; stage1_gain on 760ee33, extracted core). mdac_gain drives the stage from sources at VCM, so it did not see the fault and gave 1.958 at ff_hot (make signoff on 270c34f, extracted core).

Cause
  H is read as a voltage with the bottom plate back at VSS, so the charge that the input gate leaves on H when it opens stays on H. Bottom-plate sampling removes only the charge that reaches Csh through the floating plate. The pfet_01v8_lvt half of the gate (160 um at l 0.35, set by the resistance spread at ss_cold) carries most of it, and its channel charge grows with the input level.

  Stage 1's plate A samples H at that common mode and is then switched to DAC levels about VCM, so plate B takes a common-mode step of about -0.1 V at the start of amplify. The CMFB does not follow within the phase. Stage 1's output ended amplify at 0.822 V at ff_hot (stage1_gain's residue_cm_v on 760ee33), and the gain fell with it.

Fix
  Each input-gate device has a dummy on H, with its source and drain on H, which turns on while the input gate is off and takes back part of the charge: an nfet_01v8_lvt of 9 um on P1B and a pfet_01v8_lvt of 48 um (well on H) on a local inverter of P1B, so that the pmos dummy turns on only after the input gate is off. Dummies of half the gate, the usual choice, took H 45 to 50 mV below VCM, which suggests that most of the gate's channel charge leaves through the 50 ohm side. The dummies follow P1B and not P2, because P2 falls while sub-ADC 1 still decides on H and the dummies would return their charge to H then.

  The widths were chosen from own runs of stage1_gain at tt and ff_hot with each sampler (extracted core). The rows on P2 ran on copies of aaf514c, with six periods of warm-up and no well estimate. The first row is 760ee33 itself, and the last a copy of it with the sampler of cbed4ec, both with the bench as it stands.

  =========================  ====  ============  ================  ========  ============
  Dummies, pfet / nfet (um)  Gate  H cm, tt (V)  H cm, ff_hot (V)  Gain, tt  Gain, ff_hot
  =========================  ====  ============  ================  ========  ============
  none                             0.968         1.005             1.985     1.941
  80 / 15                    P2    0.851         0.855             2.006     1.965
  56 / 10.5                  P2    0.883         0.895             1.998     1.960
  104 / 19.5                 P2    0.822         0.818             2.007     1.970
  48 / 9                     P2    0.894         0.909             2.000     1.958
  40 / 7.5                   P2    0.905         0.924             1.998     1.956
  48 / 9                     P1B   0.893         0.908             1.999     1.958
  =========================  ====  ============  ================  ========  ============

  With the last row, H sits within 24 mV of VCM at every corner as stage 1 takes it (0.893, 0.876, 0.899 and 0.908 V at tt, ss_cold, ss_hot and ff_hot), stage 1's output ends amplify at 0.886 V at ff_hot, and the gain is 1.999, 2.027, 2.019 and 1.958 (make signoff on 433e149, extracted core). The gain at ff_hot still rises as H falls (1.970 with H 82 mV below VCM), and the chosen width centres H rather than the gain. At fs, 1.71 V and 85 C with nominal passives, where no row binds, the gain went from 1.876 to 1.954 (own runs of stage1_gain at that corner on copies of 433e149 with the sampler and kref of aaf514c and as they stand, extracted core).

  The dummies take back part of the signal-dependent charge too, so the hold ratio fell from 0.946 to 0.929 at tt and its spread over the corners grew to 0.905 to 0.942 (symbol_step's h_span_v in make signoff on 270c34f and on 433e149, extracted core). ss_cold now has the largest ratio, and with the references scaled by the ratio at tt a 1.0 Vpp input clipped there (13 codes of 128 at each end, SNDR 35.3 dB against 37.8 dB at tt, make signoff on cbed4ec). The references are therefore scaled by the largest ratio over the corners, 0.942.
