# A fixed error from C_A reset with the OTA on

Design review G3. Runs: signoff sim, top15 and top0, typical, slow_cold, fast_hot (schematic, with
the array and switches extracted), and one diagnostic run of top0 at typical that wrote the OTA's
FA, FB, TS, OA, OUT, OUTA and X around the freeze (not kept).

**Seen:** V_REF settled 5.5 mV (code 15) and 5.7 mV (code 0) above G*V_BG at typical in the first
design; after the calibration was repaired (note "Calibration: a decision that reads small offsets
both ways, and a search that rounds") 3.3 and 4.2 mV were left, nearly the same at both codes, so
a fixed charge on X of about 13 fC, or an error at C_A's bottom plate.

**First attempt (at the review's reading of the cause):** the OTA sat below its output low rail
while X froze (OUT held at 0 V by s5, its folding node FB at 6 mV against 0.273 V at the end of
amplify). s6 was opened two clocks before the freeze and s5 one, so that OUT could leave the rail
with C_A disconnected. The error moved only 0.3 mV (3.26 and 4.17 mV).

**Cause, from the diagnostic run:** with the OTA on from clock 13 (its warm-up, review F7) and s5
closed, the OTA drives its output current into s5: OUT, and C_A's bottom plate with it through s6,
stood 3.8 mV above VSS while C_A was being reset. C_A then froze with 3.3-3.8 mV across it, and a
charge on C_A at the freeze goes onto V_REF one to one, at every code. The folding node's state
at the freeze was a small part (OUT had reached only 0.16 V when X froze).

**Fix:** C_A is reset while the OTA is still off. In each steady period s6 opens at clock 12, the
OTA starts at 13, s5 opens at 14 (OUT leaves its rail with C_A disconnected), X freezes at 15, and
s6 closes at 16, a clock before the ramp. The sample phase before a start-up period does the same
(the OTA is off there until clock 13). No device was added and the transfer law is unchanged.

**Result:** at typical, err_mv 0.76 (code 15) and 0.14 (code 0), from 3.3 and 4.2; the residual
at X is unchanged (0.28 and 0.32 mV). At fast_hot code 15 V_REF now sits 3.2 mV below 2 x V_BG: the
residual gives -0.54 mV of it and the buffer's offset -0.9 mV (bg_start, fast_hot); about 1.7 mV
is not traced yet (left open here; the row allows 12 mV).
