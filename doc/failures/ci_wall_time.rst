CI's wall time with the model and its planted fault
===================================================

Symptom
  The make signoff that made the figures of README and the datasheet (both configurations, 8 cores) ran every bench of signoff/kenola.toml in 41 minutes of wall time, against 25 to 31 minutes before the model and the logic. Its faults check then ran for more than 20 further minutes, and 18 of the flash fault's 40 model draws were done when the run was stopped. At that rate the faults check takes about 44 minutes, and a whole sign-off about 85, against the aim of about 30 minutes.

Cause
  The model bench runs once at tt and once for each of the dnl row's 40 mismatch samples. Alone an invocation takes about 60 s of CPU, and with every core busy 83 to 137 s (model.cpu_s), 78 CPU-minutes for the 41 against the plan's 40. The planted fault flash_tap_wrong_node is aimed at the dnl row, so it reruns the 40 draws, and signoff runs the draws of a fault two at a time, so they take about 44 minutes of wall time while the other cores stand idle. The plan's CPU table gives the planted faults 15 minutes in all, which is too small for a fault on a 40-draw row.

  The fault cannot be caught while the dnl row misses on the clean design (signoff/pending), so these 44 minutes show a known miss.

Fix
  None in this run. CI on a fresh clone then took 4125 s (69 minutes) of wall time, with 1658 s of faults check, and the row ci_wall_time of signoff/pending holds the miss. A model draw near 30 s (fewer ngspice circuits, each of which reads the kit's models in about 8 s, and a shorter threshold search) would halve both the model's share and the fault's. The wall time of each CI run is given with the run.

  Later the planted flash fault was aimed at the own row dnl_nominal, the dnl limit on the model's nominal draw at tt, so its check reruns one invocation of 42 to 76 s of CPU in place of the 40 draws (doc/model.rst). CI's wall time was not measured again after that change.
