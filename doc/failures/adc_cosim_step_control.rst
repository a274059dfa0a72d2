The co-simulated logic slowed and voided the whole-converter run
================================================================

Symptom
  With the alignment logic under d_cosim, the first 300 ns of adc_fft took 598 s of CPU against 417 s without it, so a corner would pass its 45-minute time-out. With trtol restored and a 10 ps d_cosim output delay, Icarus stopped with "time reversal" errors at most CLK rising edges, and signoff voided the run. A missing .vvp left ngspice waiting forever.

Cause
  Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit. With trtol at 7, a rejected analog step after a digital event turns the digital time back, which Icarus cannot follow. d_cosim blocks on a library it cannot load.

Fix
  The deck sets xtrtol to 7, and d_cosim's output delay is 200 ps, twice the step ceiling, so no step that the logic sees is cut back. The 300 ns run then took the same time points as without the logic (9699 against 9595 accepted). tb/kenola_align_cosim.sh compiles the logic into each run's folder and stops the calling ngspice when the compile fails (doc/adc_cosim.rst).
