* reference span of the whole converter, VREFP - VREFN = 0.25 V * kref
* kref is the largest hold ratio H/vin over the sign-off corners (symbol_step's h_span_v, 0.9423 at
* ss_cold, 0.9288 at tt, on the drawn core's extracted netlist), so that 1.0 Vpp differential fills
* the code range at ss_cold and clips at no corner. the whole-converter decks, symbol_step and the
* model read it here
.param kref = 0.942
