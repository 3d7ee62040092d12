# Comparator first cut

- With pfet_01v8 loads the first-stage output sat at 0.42 V at ss and -40 C, with the tail at
  0.40 V, so the input pair was in triode. pfet_01v8_lvt loads (Vsg 0.76 V at ss) put it near 0.9 V.
- An nfet_01v8 of W = 6, L = 2, nf = 3 stops ngspice with "Pclm is not positive" in the kit's model.
  The mirrors use 3 um fingers instead (W = 3 nf = 1, W = 9 nf = 3).
- Hysteresis moves strongly with the load length and the cross-coupled ratio: 2.4 mV at L = 0.5 um
  and 1.2, 29 mV and 20 to 45 ns decisions at L = 1 um and 1.5. It is now L = 0.5 um and 1.4.
- Disabled leakage at ff and 85 C was 320 nA through the lvt output PMOS and a short bias switch.
  A standard-threshold header and a bias switch of L = 0.5 um bring it to 4.2 nA.
- Under mismatch (20 seeds at tt, run outside signoff) the 3-sigma offset is about 11 mV and one
  sample moved its upper trip beyond 20 mV, so that sample gives no 20 mV decision. This is open.
