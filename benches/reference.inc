* reference span of the whole converter, VREFP - VREFN = 0.25 V * kref
* kref is the hold ratio H/vin at tt (symbol_step's h_span_v, 0.9289, on the drawn core's extracted
* netlist), so 1.0 Vpp differential fills the code range there. the whole-converter decks,
* symbol_step and the model read it here
.param kref = 0.929
