Alignment logic in the whole-converter run
==========================================

The whole-converter bench (benches/adc_fft.sp) converts through the alignment logic. rtl/kenola_align.sv runs under Icarus inside ngspice as one XSPICE d_cosim instance, wrapped by tb/kenola_align_cosim.sv so that it has one input vector (clk, rst_n, raw[10:0]) and one output vector (d[5:0]). The codes of the spectrum are read from d, and the correction reference (kenola/correction.py) reads the same raw bits as before, so that the two can be compared code for code.

Connection
----------

=====================  ==================================================================
Signal                 Connection
=====================  ==================================================================
clk, raw bits          adc_bridge at vdd/2, 10 ps delay; each raw bit keeps its 5 fF load
rst_n                  its own source, asserted until 32 ns (three CLK rising edges)
d[5:0]                 d_cosim output delay 200 ps, dac_bridge to nodes d5 to d0 (0 or vdd)
=====================  ==================================================================

The deck compiles the logic with iverilog into its own run folder at the start of every run (tb/kenola_align_cosim.sh), so a run never reads a build of other sources. When the compile fails, the script prints an error and stops the ngspice that called it, because d_cosim waits forever on a missing .vvp file.

Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, which took the CPU time of the first 300 ns of the converter's run from 417 s without the logic to 598 s with it. The deck sets xtrtol to 7, since the logic only reads the converter. With a d_cosim output delay of 10 ps that setting made Icarus' time run backwards at most CLK rising edges, an error that voids the run. The delay of 200 ps is twice the step ceiling, so d_cosim never has to cut a step back, and no such error occurred in the runs named here. With these settings the 300 ns run took the same number of time points as the deck without the logic (9699 against 9595 accepted, 3203 against 3202 rejected).

Reading
-------

The sample taken at the CLK falling edge t appears on d after the CLK rising edge at t + 35 ns, and d is read at t + 38 ns, where t is the p1e falling edge of that sample. kenola/adc_fft.py prints code_mismatches, the number of the 128 records whose logic code differs from the reference code, and computes sndr_db and the other spectrum figures from the logic's codes. A run in which d never changes fails, because then the logic did not act.

Results
-------

The whole-converter run with the logic was made at tt, ss_cold and ff_hot (`signoff sim signoff/kenola.toml adc_fft --corner tt`, then `--corner ss_cold,ff_hot`, extracted core). ss_hot was not run with the logic. The table sets each figure beside that of the last `signoff run signoff/kenola.toml`, whose codes came from the correction reference alone. The breakpoints of the logic's events add about 1 % of time points, which moves the raw bits slightly: one tt code of the 128 moved by one LSB, and SNDR by up to 0.2 dB. The CPU time is ngspice's analysis time. The runs shared the machine with other jobs, so it differs by load more than by the logic, which cost no CPU time of its own in the 300 ns runs above.

==========================  ==============  ==============  ==============
Figure                      tt              ss_cold         ff_hot
==========================  ==============  ==============  ==============
code_mismatches             0               0               0
sndr_db                     36.54 (36.56)   34.81 (34.61)   34.40 (34.44)
sfdr_db                     44.29 (45.07)   38.51 (38.32)   38.41 (38.41)
bit_setup_margin_ns         0.454 (hi4)     0.216 (lo2)     0.548 (hi2)
bit_hold_margin_ns          0.380 (lo3)     0.724 (lo1)     0.205 (lo3)
bits_without_window         1 (b2)          0               0
analysis time, s            1842 (1634)     1639 (1714)     1455 (1602)
==========================  ==============  ==============  ==============

Raw-bit margins
---------------

Each raw bit's window is stated in flow/kenola_align.sdc as a -max and a -min input delay against the CLK falling edge (stages 1 and 3, flash) or the rising edge (stages 2 and 4). The bench measures every change of each bit at vdd/2 after the first record starts, and takes its time after the latest CLK edge of that kind, read on the CLK node of the run. The setup margin is the -max delay less the latest change after the edge (a rise), and the hold margin is the earliest change after the edge (a reset) less the -min delay. A bit that never changes over the records has no window, and is counted in bits_without_window and left out of the worst margins (b2 at tt, because the last residue never reaches its threshold there). A missing SDC line, a line out of the stated form or a number that does not read stops the bench.

=======  ======================  =====================  ===================
Corner   bit_setup_margin_ns     bit_hold_margin_ns     bits_without_window
=======  ======================  =====================  ===================
tt       0.455 (hi4)             0.383 (lo3)            1 (b2)
ss_cold  0.191 (lo2)             0.720 (lo1)            0
ss_hot   0.203 (hi4)             0.721 (lo3)            0
ff_hot   0.550 (hi2)             0.208 (lo3)            0
=======  ======================  =====================  ===================

These margins come from the whole-converter runs of the last `signoff run signoff/kenola.toml` (extracted core), which were made before the logic was in the deck and did not save the CLK node. They are measured against the CLK source's crossings (rising at 5 + 10k ns, falling at 10 + 10k ns) with `python3 -m kenola.adc_fft FOLDER --margins-only --source-clock`. In the tt run with the logic the CLK node crosses vdd/2 within 1 ps of its source, so the two readings differ by less than the figures' last digit.
