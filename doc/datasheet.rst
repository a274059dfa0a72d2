Kenola datasheet
================

Kenola is a 6-bit, 100 MS/s pipeline ADC on SKY130 (sky130A) for the receiver of a PAM-4 optical
link. It takes one sample a symbol from the transimpedance amplifier and gives a 6-bit
offset-binary code. The input is held on a passive bottom-plate sampler and resolved by four
1.5-bit stages and a 2-bit flash. The eleven raw decisions are aligned and corrected with 1-bit
overlap by the logic block ``kenola_align``. Each stage's residue amplifier is open loop with
local feedback, so the stage gain of 2 is set by the ratio of two res_high_po resistors and needs
no calibration.

::

   VINP/VINN --> sampler --H--> MDAC1 --> MDAC2 --> MDAC3 --> MDAC4 --> flash (3)
                                 |  ^      |  ^      |  ^      |  ^        |
                                 v  |      v  |      v  |      v  |        |
                              sub-ADC1  sub-ADC2  sub-ADC3  sub-ADC4       |
                                 |         |         |         |           |
                                 +---------+----+----+---------+-----------+
   CLK --> clkgen --> p1 p1e p2 p2e             v  raw[10:0]
   IREF --> bias --> 20 uA to each stage    kenola_align --> D[5:0]

The IP is two blocks. ``kenola_adc`` is the analog macro (SPICE, cells/kenola_adc.spice and the
cells it holds), and ``kenola_align`` is synthesisable SystemVerilog (rtl/kenola_align.sv) placed
on sky130_fd_sc_hd beside it.

Pins
----

========  =========  ===========================================================================
Pin       Direction  Function
========  =========  ===========================================================================
VINP      in         positive analog input, common mode VCM
VINN      in         negative analog input
CLK       in         sample clock, 100 MHz, 0 to VDD; the input is sampled at its falling edge
IREF      in         bias current, 20 uA into the chip
VREFP     in         upper reference, VCM + 0.118 V
VREFN     in         lower reference, VCM - 0.118 V
VCM       in         common-mode reference, 0.90 V
VDD       supply     1.8 V analog and digital supply
VSS       supply     ground
RST_N     in         synchronous reset of ``kenola_align``, active low
D[5:0]    out        output code, offset binary, 0 at the negative end of the range
HI1..B0   out        raw decisions of the stages and the flash, for test (``raw[10:0]``)
========  =========  ===========================================================================

Operating conditions
--------------------

===================  ==================  ============================================================
Quantity             Range               Note
===================  ==================  ============================================================
VDD                  1.71 to 1.89 V      source impedance up to 0.5 ohm
Temperature          -40 to 85 C
Sample rate          100 MS/s            CLK duty cycle 50 %, edges of 100 ps
VCM                  0.90 V              from 10 ohm, decoupled on chip (10 pF)
VREFP - VREFN        0.2355 V            from 10 ohm each, decoupled on chip (10 pF each)
IREF                 20 uA               into the chip
Input                1.0 Vpp diff.       from 50 ohm each side, common mode VCM
===================  ==================  ============================================================

The corners of the sign-off runs are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V,
85 C) and ff_hot (1.89 V, 85 C), with resistors and capacitors high at the slow corners and low
at the fast one.

Electrical characteristics
--------------------------

The table is generated from the values that sign-off prints (``make datasheet-table``). Each row
is a row of the specification or an own row of the project. Min and Max are taken over the four
corners, or over the mismatch samples for a row judged by a statistic. The Source column says
what was simulated. Every instance of the stage core is the drawn core's own extracted netlist
(the MDAC core layout, Extracted netlist), with the wiring that Magic extracts from the drawing.
Every other block is a schematic with junction areas and estimated wire loads, and the noise row
is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis. The Source
column is written from signoff/kenola.toml's layout key of kenola_mdac, because the netlist
column of signoff's values.csv reads "schematic" for these rows too.

.. include:: values.rst

Every row of the specification is met in the run of this table, which gave SIGNOFF PASS for
signoff/kenola.toml.

Timing and latency
------------------

CLK high is phase p1 and CLK low is p2. The input is sampled at the falling edge of CLK (the
early phase p1e falls there). The input must be steady from the falling edge of CLK until 2 ns
after CLK rises, because stage 1 takes the held sample off H only when p2e falls, after CLK has
risen, and a change before then reaches it through the sampler's input gates. A PAM-4 stream must
therefore change from 2 ns after CLK rises, early enough to settle before CLK falls, as
symbol_step's symbols do. ``kenola_align`` captures each stage's raw bits at the edge inside
their valid window and gives the code of a sample at its register output just after the rising
edge of CLK 35 ns later, that is 3.5 clock periods of latency. The code holds for one period.

The valid window of each group of raw bits is stated in flow/kenola_align.sdc as input delays
against CLK. -max is the latest time after the edge before the window at which a bit is stable,
and -min is the earliest time after the capture edge at which it may change. The margins are
those of the whole-converter run (adc_fft, extracted MDAC cores, make signoff on 433e149) against the SDC,
the worst bit over the four corners.

=============  ============  ==============  ==============  =======================  ======================
Raw bits       Capture edge  SDC -max (ns)   SDC -min (ns)   Worst setup margin (ns)  Worst hold margin (ns)
=============  ============  ==============  ==============  =======================  ======================
stages 1, 3    CLK falling   6.20            0.90            0.253 (hi1, ss_hot)      0.192 (lo1, ff_hot)
stages 2, 4    CLK rising    6.20            0.90            0.137 (hi4, ss_cold)     0.193 (lo4, ff_hot)
flash          CLK falling   6.20            1.05            0.378 (b0, ss_hot)       0.208 (b2, ff_hot)
=============  ============  ==============  ==============  =======================  ======================

The logic meets these windows with 0.31 ns of slack at the slow corner and 0.10 ns at the fast
one, setup and hold, after routing with a 5 % derate (logic_flow, doc/logic.rst). d is
registered on the rising edge of CLK, and the receiving register's budget in the SDC is 4 ns.

Interface levels
----------------

The reference span VREFP - VREFN is 0.2355 V, 0.25 V scaled by 0.942, the largest hold ratio H/vin
of the drawn core over the four corners (ss_cold's). The differential full scale is four times the
reference span divided by the hold ratio of the sampler. The hold ratio is 0.929 at tt, 0.942 at
ss_cold, 0.905 at ss_hot and 0.911 at ff_hot (symbol_step.h_span_v, extracted core, make signoff
on 433e149), so the full scale is 1.000 Vpp differential at ss_cold and 1.014 to 1.041 Vpp at the
other corners, and a 1.0 Vpp input clips at no corner. One LSB is 1/64 of the full scale, 15.8 mV
at tt. The raw bits and
D[5:0] swing from VSS to VDD.

Error budget
------------

The table puts each error source of the model alone on an ideal converter that has the run's
own references and hold ratio, at tt (``make budget`` on the model run of make signoff on 433e149). Its parameters are those that the model
bench measured at tt on the extracted stage core and the schematic comparators, and the last row is the
whole model. The long record has 8192 samples, so its SNDR moves little with the sampling
instant, while the 128-sample record is the transistor bench's own and moves by a few tenths of
a dB with any small change. Errors far below an LSB do not add as powers to the quantization
error of a 6-bit code, so the losses are read one by one.

.. include:: error_budget.rst

Every source alone costs at most about 0.15 dB of the long record's SNDR (0.14 dB for the front
end's odd-order hold), against the 4.7 dB between quantization (37.7 dB at this input level) and
the 33 dB of the specification. DNL at tt without
mismatch is set by plate A's carry of the previous DAC level into H. Under mismatch it is set by
the stage-1 gain: a gain error d at stage 1 moves the codes at its transitions by 16 d LSB, and
the stage gain spreads by 0.24 % (sigma) over the mismatch samples, so the worst of the 40 draws
reaches 0.152 LSB (the DNL and INL plot below, and the gain_sigma and dnl rows of the table above).

Plots
-----

Each plot is drawn by ``make plots`` from the same sign-off run as the table.

.. image:: adc_spectrum_tt.png

Spectrum of the whole converter at tt, 128 samples, extracted MDAC cores, codes from
``kenola_align`` acting in the transient.

.. image:: model_linearity.png

DNL and INL of the model over the 40 mismatch draws at tt.

.. image:: model_residue_tt.png

Stage-1 residue against the input, model with the parameters measured at tt.

.. image:: mdac_settle_tt.png

Stage-1 residue after PA rises, extracted core driven from the sampler and loaded by stage 2
(mdac_settle at tt).

.. image:: mdac_layout.png

The drawn MDAC core, 137.0 by 193.7 um (``make layout-png``, layout only): bus at the bottom, Cs
array with its dummy ring between the switch banks, residue amplifier above it, stage bias (left)
and CMFB (right) at the top.
