CMFB sense pairs not linear at full scale
=========================================

Symptom
  Two source-coupled pairs sensed OUTP and OUTN against VCM, as the architecture plans (Kenola architecture, section Revision after the drawn core). On the stage in amplify with plate B forced to full scale (own operating-point runs, schematic), the output common mode moved from its idle level by:

  ==============================================  ============  ============
  Sense                                           tt            ss_cold
  ==============================================  ============  ============
  two pairs, 20 uA sink under each device,        +17 mV        +29 mV
  20 kohm coupling
  two pairs with resistor tails                   -45 mV        -70 mV
  ==============================================  ============  ============

Cause
  With sinks, the low side's sink left saturation at full scale (its source near 0.13 V at ss_cold), and the sense became compressive. With resistor tails the sense became expansive. At full scale the outputs reach 0.65 and 1.15 V. An NMOS pair cannot stay linear with its gate at 0.65 V at ss_cold, and a PMOS pair has no room with its gate at 1.15 V.

Fix
  Two 40 kohm res_high_po_0p35 resistors average the outputs, and one NMOS pair compares the average with VCM. The resistors draw about 6 uA at full scale, outside the gain, which the string sets. The pair never sees the differential swing, and the shift from idle to full scale is now under 1.1 mV at every corner (mdac_gain, schematic). This departs from the two pairs of the architecture, because neither kind of pair held its linear range over the output swing.
