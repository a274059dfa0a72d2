The logic flow failed under make signoff
========================================

Symptom
  In the first make signoff with the alignment logic, logic_flow gave no figure. The flow stopped at its floorplan with "No rule to make target 2_1_floorplan.sdc", while the same bench passed under `signoff sim` alone.

Cause
  `make signoff` runs the two configurations with `make -j2`, and the job server reaches every child through MAKEFLAGS. The flow's own make inherited it and started steps whose inputs were not yet written.

Fix
  kenola/logic_flow.py starts the flow with MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES removed from its environment, so the flow runs its steps in order whatever calls it. A run of the bench with a job server's MAKEFLAGS set gave route_violations 0, slack_slow_ns 0.313 and slack_fast_ns 0.099, as before.
