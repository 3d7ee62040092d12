# Pump layout first cut

`layout/fujel_pump.tcl` draws the core as five stage columns. Each column has its deep n-well
with the two p-wells in the middle, met2 buses above and below it, the bleed resistor and the
precharge diode in the substrate underneath, and the MIM capacitors on top, with the met5 clock
rails between the small capacitors and the pump capacitor. The failures below were met and fixed
on the way to a clean first cut.

- The pump capacitors came out 30 by 30 um. Magic's MIM generator clamps w and l to its wmax and
  lmax of 30 um without a warning. The script raises wmax and lmax to 40 um and draws each pump
  capacitor as one 38.7 um device, as the schematic has it, which both decks accept.
- Magic's full DRC found via4 outside met5 (met5.3) at the boost strip of the last column, whose
  via lies past the end of the clock rails. The rails now run the whole width of the cell.
- Rbleed4 (res_xhigh_po_0p35, 32 segments of 12.335 um) extracted as L = 402.75 um. Magic's length
  through the bends moves in steps with the segment length (12.325 um gives 402.43 um, 12.33 um
  gives 399.79 um), so the segment length was taken from extraction: 12.34 um gives 400.11 um.
  The res_high_po_0p35 bleeds (32 segments of 12.5 um) extract as 399.87 um.
- After a Tcl error, `magic -dnull -noconsole` exits with status 0 and keeps any earlier output.
  The script deletes its outputs before it draws, and `make layout` fails on an error line in
  the log or on a missing output.

The extracted bleeds keep the name res_high_po_0p35, and signoff's LVS reads it as res_high_po
at W = 0.35 um, so the schematic is unchanged.

The drawn wells are larger than the first estimates, so `spice/fujel_pump_wells.spice` now carries
the drawn areas and perimeters:

| junction | estimate | drawn |
|---|---|---|
| main p-well to deep n-well (pw) | 140 um^2, 48 um | 179.95 um^2, 53.66 um |
| auxiliary p-well to deep n-well (pa) | 27 um^2, 21 um | 148.26 um^2, 48.98 um |
| deep n-well to substrate | 354 um^2, 76 um | 433.68 um^2, 86.8 um |

With the drawn values the pump bench on the extracted core (scratch configuration) gave 64.04,
51.87 and 71.78 uA at tt, ss and ff, against 64.25, 52.09 and 71.98 uA with the estimates.

LVS passes a deep n-well whose tie is left out, because Magic extracts no well junction and no
extracted device has the deep n-well as a terminal (tried by leaving out the tie of stage 2: LVS
still matched). `make wells` (layout/check_wells.tcl) therefore follows each of VDD and n1 to n4
from its port label with Magic's `select net` and fails unless the net holds a deep n-well. The
p-wells need no such check, because they are the bodies of their transistors, which LVS compares.
When it was tried on them too, `select net` from the pa4 label missed the p-well's tap ring, which
extraction does connect, so a failure of this check must be confirmed in the layout before it is
taken as an open tie.
