* reference span of the whole converter, VREFP - VREFN = 0.25 V * kref
* kref is the hold ratio H/vin that the span is set from: 1.0 Vpp differential fills the code
* range when the hold ratio equals kref. the whole-converter decks, symbol_step and the model read it here
.param kref = 0.955
