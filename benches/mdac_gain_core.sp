Kenola MDAC stage gain, best-fit slope over the full residue range, drawn cores only

* Only drawn cells stand in this deck, so that every block in it is an extraction: the stage
* bias comes from bench sinks of 20 uA, as the bias legs draw it, and the next sub-ADC is its
* input capacitance.

.include benches/mdac_gain_stage.inc

* stage bias
iib0 ib0 0 20u
rib0 ib0 0 1meg
iib1 ib1 0 20u
rib1 ib1 0 1meg

* next sub-ADC: two comparator input devices on each line, 12 um at L 0.2
csubp outp 0 40f
csubn outn 0 40f

.end
