Alignment and correction logic
==============================

kenola_align (rtl/kenola_align.sv) captures the eleven raw comparator bits of the pipeline, lines up the bits of one sample and adds them with 1-bit overlap into a 6-bit offset-binary code. It is synthesised and placed with the stock OpenROAD flow on sky130_fd_sc_hd.

Ports
-----

==========  =========  =====  ==============================================================
Port        Direction  Width  Function
==========  =========  =====  ==============================================================
clk         input      1      converter clock CLK, high in p1 and low in p2
rst_n       input      1      synchronous reset, active low, sampled on the rising edge
raw         input      11     {hi1, lo1, hi2, lo2, hi3, lo3, hi4, lo4, b2, b1, b0}
d           output     6      corrected code, 0 to 63, registered on the rising edge
==========  =========  =====  ==============================================================

Function
--------

Stage k decides D_k = hi_k - lo_k, and the flash value F is the count of ones in b2 b1 b0, so a bubble moves the code by at most one LSB. The code is

    d = 30 + 16 D1 + 8 D2 + 4 D3 + 2 D4 + F

which spans exactly 0 to 63, so the clip of the correction reference (kenola.correction.correct) never acts. A stage with hi and lo both set counts as D = 0.

Capture and latency
-------------------

Sample n is taken at the CLK falling edge t. Each stage's bits are valid for about 5 ns in alternate phases and read 0 while its comparators reset, so each group is captured on the edge that falls inside its window.

========  ==================  ============  ====================================================
Bits      Captured on         Time          Registers to the sum
========  ==================  ============  ====================================================
stage 1   CLK falling         t + 10 ns     stage1_fall, stage1_rise, stage1_late
stage 2   CLK rising          t + 15 ns     stage2_rise, stage2_late
stage 3   CLK falling         t + 20 ns     stage3_fall, stage3_late
stage 4   CLK rising          t + 25 ns     stage4_late
flash     CLK falling         t + 30 ns     flash_fall
d         CLK rising          t + 35 ns     d, valid until the rising edge at t + 45 ns
========  ==================  ============  ====================================================

The stages' part of the sum is even and is formed at half weight from the registers loaded at t + 25 ns, which leaves it a whole cycle. The flash count is formed as a full adder's sum and carry, so the half cycle from flash_fall to d holds only an incrementer.

Reset
-----

The capture registers are not reset. While rst_n is low, and for three rising edges after it is sampled high, d holds the mid code 30. By then every bit that enters the sum was captured after reset ended, so d is never unknown, even when raw is unknown during reset. The first code after reset belongs to the sample taken at the falling edge just before the first rising edge that samples rst_n high.

Timing constraints
------------------

flow/kenola_align.sdc gives CLK a 10 ns period with 0.1 ns of uncertainty and a 5 % derate, early and late, on every cell and net delay. Each raw bit's window is a pair of input delays. -max is the latest time after the launching edge at which the bit is stable, and -min is the earliest time after the next such edge at which it may change. The measured times are from the sign-off run of signoff/kenola.toml on the extracted MDAC core (the whole-converter bench adc_fft, every corner, logic threshold VDD/2).

=============  ============  =========  =================  =========  ==================
Bits           Edge          SDC -max   latest rise        SDC -min   earliest fall
=============  ============  =========  =================  =========  ==================
stages 1, 3    CLK falling   6.20       5.94 (ss_cold)     0.90       1.09 (ff_hot)
stages 2, 4    CLK rising    6.20       5.99 (ss_cold)     0.90       1.10 (ff_hot)
flash          CLK falling   6.20       5.94 (ss_cold)     1.05       1.27 (ff_hot)
=============  ============  =========  =================  =========  ==================

Every stated window is 0.19 to 0.26 ns wider than the measured one at each end. rst_n comes from a register on CLK rising with 0.30 to 5.00 ns of delay, and d has an output delay of 0 to 4.00 ns for the register that reads it.

Flow
----

kenola/logic_flow.py runs the flow of $FLOW_HOME on flow/config.mk with its work folders in the run folder. The flow repairs and times two Liberty corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with 0.1 ns of setup and hold margin. Timing repair after clock tree synthesis runs in flow/post_cts.tcl, after the SDC is read again with the clock propagated. ORFS's adder map is left out, because hard-mapped full adders kept the flash count at the head of a carry chain and left 0.41 ns of setup slack at the slow corner. flow/corner_slack.tcl writes the worst setup and hold slack of each corner on the extracted parasitics of the routed block, and the script checks them against the flow's own worst slack.

Results
-------

From `signoff sim signoff/kenola.toml logic_sim --corner tt` and `signoff sim signoff/kenola.toml logic_flow --corner tt` on the present RTL.

==================================  ========  =====================================
Figure                              Value     Row
==================================  ========  =====================================
logic_sim.vectors                   8194
logic_sim.failures                  0         logic_bench, at most 0
logic_sim.unknown_outputs           0         logic_reset, at most 0
logic_flow.route_violations         0         logic_route, at most 0
logic_flow.slack_slow_ns            0.3133    logic_slack_slow, at least 0
logic_flow.slack_fast_ns            0.0985    logic_slack_fast, at least 0
setup slack, slow                   1.4493
hold slack, slow                    0.3133
setup slack, fast                   3.7017
hold slack, fast                    0.0985
==================================  ========  =====================================

The worst setup path runs from flash_fall to d in the half cycle at the slow corner, and the worst hold path is a register-to-register shift at the fast corner, where the 0.1 ns uncertainty takes most of the slack. The routed block has 27 registers and 1200 um2 of cells at 36 % utilisation, and the flow takes about 2.5 minutes of CPU.

Testbench
---------

kenola/logic_sim.py writes the vectors and compiles and runs tb/kenola_align_tb.sv in Icarus. Each vector holds a sample's raw bits, the rst_n level for the next rising edge, the expected d after that edge, and the rise and fall time of each bit group. The groups change at their decision and reset times, half the samples at the narrowest measured window and half anywhere inside the measured spread, and rest at 0 in between, never at a capture edge. The expected codes come from kenola.correction.correct with the latency and refill above.

The vectors contain a ramp from -0.7 to +0.7 V each way (full scale is +/-0.5 V, so both code ends are held), traced samples in random order with stage gains of 1.9 to 2.1, with threshold offsets, and with flash thresholds swapped to give bubbles, every combination of the four decisions with all eight flash patterns (twice), and 3000 random samples. Reset is asserted three times: at the start and mid-stream with every raw bit unknown, and once with random bits. After the first release every bit of d is checked for an unknown value at every cycle.

The planted fault tests/faults/fault_logic.patch takes stage 2 straight into stage2_late at t + 25 ns, a cycle early, so each code takes the next sample's D2. Applied to a copy of the project, it gives 4711 failures of 8194 in logic_sim (run by hand in that copy, not through sign-off's fault check).
