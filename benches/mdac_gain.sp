Kenola MDAC stage gain, best-fit slope over the full residue range

.include cells/kenola_subadc.spice
.include benches/mdac_gain_stage.inc

* stage bias
iiref 0 iref 20u
riref iref 0 1meg
xbias iref ib0 ib1 ib2 ib3 vdd 0 kenola_bias

* next sub-ADC on the stage outputs, crossed
xsubn outn outp vrefp vrefn p2e p1 0 nsp nspb nsz nszb nsn nsnb nhi nlo vdd 0 kenola_subadc

.end
