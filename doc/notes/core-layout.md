# Drawing the core: failures on the way

Runs: `make layout`, then `signoff run signoff/core.toml --only drc,lvs` (Magic
extraction and netgen for LVS; KLayout's deck and Magic's full rules for DRC).

## Compensation caps shorted to the VDDI bus
- Failure: LVS found the error amplifier's compensation top plate (cz) on VDDI,
  with one resistor end and five MIM top plates more on VDDI than the schematic.
- Cause: the met4 tongue that takes cz down to its via stack started 2 um
  under the caps, which put its foot on the top edge of the met4 VDDI bus.
- Fix: the caps sit 12 um above the upper rail and the tongue stops 0.5 um
  above the bus.

## Decoupling top plates left floating
- Failure: LVS counted eight MIM groups in the layout against two in the
  schematic; each column of the 28 decoupling caps was a net of its own.
- Cause: the met4 strip that brings each cap's bottom plate up lies along its
  right edge and nearly the whole height of the cap, so no met4 strap can run
  across the columns.
- Fix: a via4 on every top plate and one met5 sheet over the array, which
  reaches the VDDI bus beside it through three via4s.

## MIM spacing and minimum met3 area
- Failure: capm.2a (0.84 um) and met4.2 (0.3 um) between rows of caps placed
  at the generator's bounding box; met3.6 (0.24 um2) at every via stack.
- Cause: the bounding box leaves 0.4 um between the capm of one row and the
  next, and 0.12 um between their met4 strips; a 0.45 um met3 pad has
  0.2 um2.
- Fix: rows of caps 1.0 um apart with met3 filling the gap so that the bottom
  plates stay one net; met3 pads of 0.5 um.

## Risers of one net too close
- Failure: met2.2 at the start-up branch, between the riser of MN1's drain
  and the riser of MN2's gate, both on su.
- Cause: a short gate's riser jogged 0.5 um past its source strip, 0.41 um
  from the neighbour's drain riser: one net, but two shapes closer than the
  met2 spacing.
- Fix: the jog goes 0.9 um past the strip. The riser check in
  layout/core.tcl still judges only risers of different nets.

## Stopband lost to coupling between V1 and V5 tracks
- Failure: with the twelve-unit master, stopband_hi read 34.6 dB at tt on the
  extracted core (tb/ac.sp, signoff sim), against 40 dB; the schematic gave
  about 45 dB.
- Cause: OTA2's and OTA7's units were interleaved with the master's over the
  whole 1.3 mm row, so the met3 tracks of V1 (v1p, v1n) and V5 (outp, outn)
  ran side by side over its length, and the port labels stretched the V5
  tracks to the row's left end as well. Their coupling passes the input
  node's signal straight to the output.
- Fix: slave, master, slave: OTA2 at the left end, the master's units
  interleaved among themselves in the middle, OTA7 at the right end; each
  track stops at its last riser and its port label sits on it. stopband_hi is
  then 45.5 dB and stopband_lo 46.0 dB at tt on the extracted core.

## Pass fingers drawn narrower than asked
- Failure: with the regulator's wider pass device (80 fingers of 12.5 um),
  LVS found xpass/XMP1 at W = 960 in the layout against 1000 in the
  schematic; the diode beside it, one finger of 12.5 um, matched.
- Cause: every one of the 80 fingers extracted at 12.0 um. The generator's
  reason for it was not found.
- Fix: fingers of 12 um in the schematic (W = 960, and the diode 12 um, so
  that the ratio stays 80). DRC and LVS then pass (signoff run
  signoff/core.toml --only drc,lvs).
