CI's wall time
==============

Symptom
  CI on a fresh clone of 8888f11 took 4125 s (69 minutes) of wall time on 8 cores, against the specification's aim of 30 minutes and its bound of 45. The benches of signoff/kenola.toml took about 41 minutes in the make signoff of the same design, and CI's faults check took 1658 s.

Cause
  The model bench runs once at tt and once for each of the dnl row's 40 mismatch samples. Alone an invocation takes about 60 s of CPU, and with every core busy 83 to 137 s (model.cpu_s), 78 CPU-minutes for the 41. The planted fault flash_tap_wrong_node is aimed at the dnl row, so it reruns the 40 draws, and signoff runs the draws of a fault two at a time while the other cores stand idle. In the make signoff run, 18 of the 40 draws were done after 20 minutes of the faults check. The fault cannot be caught while the dnl row misses on the clean design (signoff/pending), so this time only shows a known miss.

  Before either configuration started, make check ran the layout script and Magic's extraction of the drawn core on one core. It then ran signoff/mdac.toml with two runs beside signoff/kenola.toml with eight, ten runs on eight cores while the drawn core's checks lasted.

Order of the runs
  The manual (``signoff help``, ``help settings``, ``help spec`` and ``help project``) states no order of runs and has no priority key. A bench's ``minutes`` sets its time-out only. ``--only`` takes whole checks (spec, faults and the others) and no single row, and signoff has no dry run, so the order was read from the logs of two short runs.

  ``signoff run signoff/kenola.toml --only lock`` lists the checks of this kind in the order lock, logic, liberty, arcs, reference, spec, rebuilt, goals, faults. The faults check therefore starts when the last bench of the spec check has finished.

  ``signoff sim signoff/kenola.toml amp_dc model mdac_gain --corner tt,ss_cold --samples 0 -j 1`` started its runs in the order mdac_gain tt, mdac_gain ss_cold, model tt, model ss_cold, amp_dc tt, amp_dc ss_cold (the times of the files in each run's folder). That is neither the order of the command line nor that of the ``[[bench]]`` entries. It is the order of each bench's first row, stage_gain and dnl in the locked limits, then return_current in signoff/kenola.toml, with every corner of a bench ahead of the next bench. Two runs went side by side although ``-j 1`` was given, as the draws of a fault do.

  adc_fft holds the first three rows of the locked limits (sndr_typical, sndr and power) and is the first ``[[bench]]`` of signoff/kenola.toml, so its four corners take four of the eight places first under either order. The project can change neither the locked rows nor signoff's queue, and needs to change neither.

Fix
  signoff/kenola.toml simulates the stage core's schematic (``layout = ""``), so only signoff/mdac.toml reads the extraction. ``make signoff`` now starts signoff/kenola.toml at once, and the extraction belongs to the ``signoff-mdac`` target, which runs beside the whole-converter corners instead of ahead of them. For the few minutes of the extraction and the drawn core's checks, nine or ten runs share the eight cores. Lowering the drawn core's priority was not done, because its runs would then be starved for the whole spec check and could pass their time-outs.

  Once started first, the four corners are not the last runs of the spec check. Its length is set by the CPU time of all its runs on eight cores.

Estimate
  The estimate rests on figures of earlier runs and of the short runs named here. Neither CI nor make signoff was run on this arrangement. With the stage core as a schematic, adc_fft at tt took 856 s of CPU (ngspice's analysis time, ``signoff sim signoff/kenola.toml adc_fft --corner tt``), against 1650 to 1860 s a corner on the extracted core in make signoff. In the ordering run above, with two runs side by side on the schematic core, a model invocation took 68 s at tt and 79 s at ss_cold of wall time and mdac_gain about 40 to 80 s.

  =================================================  ===================  =====================
  Part of make check, wall minutes on 8 cores        Schematic core, now  Extracted core, as CI
  =================================================  ===================  =====================
  setup and pytest (pytest took 12 s)                under 1              under 1
  whole-converter corners, from the start            about 15             about 31
  spec check, all its runs                           about 25             about 38
  faults check                                       about 25             about 28
  total                                              about 51             about 67
  total, the model's fault aimed at one draw         about 33             about 46
  =================================================  ===================  =====================

  Beside the four corners, the spec check holds about 135 CPU-minutes of other runs on the schematic core and about 175 on the extracted one (the model's 41 invocations 50 to 78, the comparator offsets' 40 samples 29, the 20 gain samples 20 to 37, the logic 10 and the block benches 15 to 25). The faults check is mostly the dnl fault's 40 model draws two at a time, which took 1658 s in CI. With the model's planted fault aimed at a figure of one nominal draw, the faults check is left with the comparator fault's 20 subadc_offset samples (756 s of CPU, two at a time) and the logic fault, about 7 minutes. The bound of 45 minutes is then met on the schematic core and missed by about a minute on the extracted one, and the aim of 30 is met on neither.

  The planted flash fault is now aimed at the own row dnl_nominal, the dnl limit on the model's nominal draw at tt, so the faults check reruns one model invocation of 42 to 76 s of CPU in place of the 40 draws (doc/model.rst).

Measured
  ``.ci/run`` on a fresh clone of 9202cb1 (stage core as a schematic, the model's fault on one draw, the extraction no longer ahead of signoff/kenola.toml), with an empty HOME and a copy of shared/ beside it, took 1451 s of wall time (24.2 minutes) and 160 CPU-minutes on 8 cores: pytest 12 s, the spec check of signoff/kenola.toml 1236 s and its faults check 196 s, with signoff/mdac.toml beside them. On a fresh clone of 5b62920, with the planted Miller fault and the bias_loop bench added, it took 1420 s (23.7 minutes) and 166 CPU-minutes: the spec check 1211 s and the faults check 191 s. On a fresh clone of 9cbee55, whose cells differ from 5b62920 only in comments, it took 1502 s (25.0 minutes) and 176 CPU-minutes, with the same figures. The aim of 30 minutes is met on the schematic core. The extracted core will add about 16 minutes to the whole-converter corners, by the figures above.
