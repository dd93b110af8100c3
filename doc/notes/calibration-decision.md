# Calibration: a decision that reads small offsets both ways, and a search that rounds

Design review G4 and H2. Runs: signoff sim, cal_decision and top15, typical, slow_cold, fast_hot
(schematic).

**Seen (first design):** each trim decision reset OUT to 0 V through s5 and read it against the
comparator shifter's trip point (0.55-0.8 V) ten clocks later. OUT's low rail is about 0.28 V,
and an offset of a few tenths of a millivolt moves OUT only about 0.03 V/us from there, so a
small positive offset read as negative: the last bit was cleared while OUT was still rising and
the search landed one step low (X at +0.8 mV in amplify, 2.4 mV at V_REF at code 15). A
sign-based search also truncates: even with perfect decisions it leaves a residual anywhere in one
step.

**Fix:**
- pavsc_lvldn has an auto-zero switch MAZ from its input to its first inverter's output, driven
  by a new controller output az through a level shifter (VDD-level gate). In calibration az closes
  for the first clock of each step: OUT rests at the inverter's own trip point, so after release it
  leaves that point upward or downward by the sign of the offset, and the shifter reads it. s5
  stays open through calibration.
- cmp reaches the search through a two-flop synchroniser (G10); the decision is taken on its
  output, which holds cmp as it was 6 us after the release. A step is now 9 clocks (1 auto-zero,
  8 open), calibration 47 clocks.
- The OTA has a calibration cell: 0.8 of a trim unit that draws from FA while CAL is high (CAL is
  s6's complement, high only while s6 is open: calibration and the three clocks before a freeze).
  It lifts OUT by about a third of a step during the search, so the search stops at the code
  nearest the null instead of the one below it, biased a little low because at code 15 the OTA's
  finite gain (A0 about 83 dB) adds about -0.17 mV at X that calibration, near 0.6 V, does not see.

**How the cell's sense was found:** the first cut put half a unit on FA, reading the DAC's
comments (a bit low draws from FA, OUT up). ota_offset, closed loop at OUT = 1.2 V, printed
cal_shift_lsb = +0.20 for that cell, and a full unit on FB gave -0.50. In the whole circuit, the
calibration's open-loop slopes of OUT (top15, typical) said the opposite: the FB unit moved the
search's null about 0.7 step toward OUT down relative to the FA half unit, i.e. a unit on one side
alone is worth about 0.45 step, in the sense the folding nodes' currents give (current drawn from
FA adds to the mirror's input, OUT up). The search runs open loop from the trip point, so its
slopes decide: the cell draws from FA. ota_offset still prints cal_shift_lsb from its closed-loop
operating point; it is not the quantity the search sees, and the note on it stays open.

**Result (cal_decision, schematic):** 0.25 mV above the OTA's null reads high and 0.25 mV below
reads low 6 us after the release at typical, slow_cold and fast_hot; OUT has moved 0.13 to 0.19 V
by then. In the whole circuit the residual V(X) at the end of amplify is 0.18-0.35 mV at code 15
and 0.14-0.32 mV at code 0 over the three corners (run named in the datasheet).
