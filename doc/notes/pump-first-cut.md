# Pump first cut

- The diode areas must be in um^2 and perimeters in um: signoff runs with scale 1e-6, so the kit
  symbol's template values (area=1e12) would be read as enormous junctions.
- During wake-up the output node stays below the input node, so the auxiliary transistor never
  precharged the gate and VOUT stuck near 1.3 V. A diode-connected precharge transistor from the
  input node to the gate, and Cblnc driven from the input phase, let it start (4.8 V at 1.7 us under
  20 uA at tt).
- The auxiliary transistor holds the gate until the input node is within a threshold of the output
  node, so part of the boost is lost, and the last switch reaches only about 0.9 V of Vgs. This
  limits the open-loop current (38 uA at tt with the well diodes removed) and is open.
