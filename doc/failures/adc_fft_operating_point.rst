Whole-converter run stalled in its operating point
==================================================

Symptom
  On the extracted cores, adc_fft at ss_hot found no operating point by gmin or source stepping
  and fell back to ngspice's transient operating point (10 us in 100 ns steps by default), which
  was still running after 27 minutes of CPU, so the corner ran into its 45-minute time-out in the
  sign-off run. Once kref was set from the drawn core's hold ratio, tt failed in the same way, and
  then with "Too many analog/event-driven solution alternations" on the logic's input bridges of
  hi2, lo2, hi4 and lo4 ("Transient solution failed", no figure).

Cause
  The operating point of the whole converter is marginal: which corner finds it by gmin stepping
  changed with every small change of the netlist or the references. signoff runs ngspice in its
  HSPICE compatibility mode (hsa), where it failed at corners that converged in ngspice's own mode.
  Where the transient fallback was needed, each analog solution it gave moved the raw bits, the
  logic's inputs changed, ngspice solved the analog part again from the start, and the two never
  settled.

Attempts
  Own runs of copies of the sign-off deck at ss_hot and tt with a 3 ns transient, in hsa mode:

  - itl1 of 400 and 1000, srcsteps of 50 to 300, gminsteps of 50, rshunt of 1e10 and 1e12 ohm and
    gmin of 1e-10: no operating point by stepping at ss_hot.
  - 1 Gohm from each plate B to its VCMI: none either.
  - ``.nodeset`` of the raw bits to 0 V: tt, ss_cold and ff_hot converged by gmin stepping, ss_hot
    did not; adding the stage outputs at 0.9 V or the stage-2 and stage-4 latch nodes moved the
    failure to other corners.
  - the transient fallback held to 100 ns in 100 ps steps (``optran 1 1 1 1e-10 1e-7 0``): ss_hot
    found its point in 20 s, but the alternation with the logic remained at other corners.
  - no operating point at all (``uic``), starting from 0 V: 18.7 dB of SNDR at ss_hot, because
    the bias and common-mode loops had not settled by the first records. Not kept.

Fix
  The deck keeps the raw-bit ``.nodeset`` and the 100 ns transient fallback, and its logic reads
  the raw bits through gates that open at 1 ns, so that the logic's inputs are fixed in the
  operating point; an unknown code out of the logic before its reset reads as 0 V. Every corner
  then found its point (own runs of the 3 ns copies, and the sign-off run), ss_hot by the
  transient fallback. The gates pass the bits unchanged after 1.1 ns, and the logic is in reset
  until 32 ns.
