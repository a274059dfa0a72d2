Design-rule and LVS failures of the hand drawing
================================================

Symptom
  Trials of the drawn cells alone (``signoff run`` of a one-cell configuration, drc and lvs) failed
  four times on the way:

  - the first Cs array: KLayout capm.10 (metal 1 and diffusion under a capm) and Magic capm.11
    (metal 3 of another net within 1.34 um of a capm), where switches and metal-3 wires ran under
    and between the units;
  - the level-shift resistor RK shortened to a 0p35 unit of 2.655 um: Magic licon.1c, a poly
    contact too close to the end of the resistor body;
  - the amplifier after M7s and then M1a were widened: LVS found the nulling resistor's far end on
    a net of its own and the Miller capacitor's bottom plate on VSS, because the resistor was placed
    from M3's edge while the via that joins it to OUT is at M4's drain;
  - the stage bias: metal 2 spacing (KLayout m2.2, Magic met2.2) at a notch where the VCM via met a
    0.3 um metal-2 jog.

Cause
  Each was a rule or a dependency that the placement did not state: no device may lie under a MIM
  and foreign metal 3 keeps 1.34 um from it; a res_high_po unit has a least body length for its
  contacts; the resistor and the via it must meet were placed from different devices; a wire
  narrower than the via pad it leaves makes a notch.

Fix
  The array stands over no device, plate A leaves in metal 2 through the gap between the rows,
  and the dummies tie outwards. RK is a 0p69 unit of 5.24 um, about the resistance of the short
  0p35 unit. The nulling resistor is placed from M4's drain. The jog is drawn 0.4 um wide. Each
  cell then passed both DRC decks and LVS alone and in the whole core (signoff/mdac.toml).
