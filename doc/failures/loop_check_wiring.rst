Broken-loop check lost its operating point at ss_cold
=====================================================

Symptom
  With the extracted wiring of X, Y and OUT added to its amplifier copy, loop_check found no
  operating point at ss_cold (gmin and source stepping failed) and printed no figure, while the
  same copy without the wiring converged (own runs of ``signoff sim benches/loop_check.toml
  loop_check --corner ss_cold``).

Cause
  The wiring capacitors were appended after the copy had renamed Y, the net of M5's gate, to
  loop_drive on every line, so the capacitor of Y hung on a new net named Y that nothing else
  touched, a floating node.

Fix
  kenola.loop_check adds the wiring to the cell before it breaks the loop, so Y's capacitor moves
  to loop_drive with the rest of Y, and a unit test holds it there.
