# The real-number model against the transistors

Row: model_agreement (|settled V_REF at code 15, model - transistors| at most 2 mV, every corner).
Runs: `signoff sim signoff/pavsc.toml model`, typical (with ngspice's 10 ns largest step in the
whole-circuit run), then slow_cold and fast_hot (100 ns), on the design that this note came with:
schematic cells with the OTA, array and switches extracted from their layouts.

**How the bench is built.** pavsc.characterise runs six block benches at the corner and one
whole-circuit run at code 15, and takes every quantity of model/pavsc_model.sv from the blocks:

| quantity | bench | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| C_S0 .. C_S4 (pF) | model_array (extracted array, AC) | 2.0152 0.4031 0.8061 1.6114 3.2235 | 2.2140 0.4428 0.8856 1.7704 3.5415 | 1.8165 0.3633 0.7266 1.4524 2.9055 |
| C_A (pF) | model_array | 4.0296 | 4.4271 | 3.6321 |
| V_BG at the freeze (V) | model_sample (bandgap, buffer, switches, array) | 1.20606 | 1.20864 | 1.20078 |
| buffer's part of V_B (mV) | model_sample | -0.373 | -1.419 | -0.477 |
| a0 (V/V) | model_ota (operating points at OUT = 2.35, 2.45 V) | 13569 | 13423 | 15505 |
| vos, at trim 16 (mV) | model_ota | -0.059 | -0.032 | -0.020 |
| vtrim (mV a step) | model_ota (trim 12 and 20) | -0.516 | -0.400 | -0.662 |
| vcal (mV) | model_ota (cell on, OUT at the comparator's trip point) | +0.055 | +0.007 | +0.136 |
| qfix (fC) | model_freeze (switches and array through the freeze) | 1.74 | 1.49 | 1.94 |
| tau_r, tau_b (us) | ota_loop (crossovers of the refresh loops) | 8.8, 3.0 | 10.6, 3.6 | 7.2, 2.5 |
| droop (uV in 50 us) | switches_droop | 0 | 0 | 3 |

**Result.** err_mv = 0.38 (typical), 1.75 (slow_cold), 1.08 (fast_hot); met at every corner. The
model's V_REF at code 15 is 2.41182, 2.41470 and 2.39959 V against the transistors' 2.41144,
2.41300 and 2.39851 V.

**Where the error comes from.** At slow_cold the model's search lands on trim 15 and the
transistors' on 16. The model's decision at code 16 is v_off + vcal = -0.025 mV, ten times finer
than the comparator's own resolution (the cal_decision bench reads +-0.25 mV), so which side the
transistors take there is not in the block figures. One trim step is 0.40 mV at X and about three
times that at V_REF at code 15 (1 + (C_S + C_A)/C_A): 1.2 mV of the 1.75 mV. This is the one-code
difference that the model's own search may land on, and it stays inside the row. At typical and
fast_hot both searches land on the same code (15 and 16).

**H3.** The capacitances are measured on the array that is simulated, so a change to its drawing
moves the model with it: with the planted fault cs_unit applied (C_S3 a unit short, schematic and
layout alike), model_array on the extracted array gives C_S3 = 1.2087 pF against 1.6114 pF, the
other bits within 0.01 fF (typical).

**Not modelled:** the buffer's and the OTA's settling and the ramp's duration (V_B and OUT take
their final values at the event that sets them), so the model's start-up and code-change dips are
not the circuit's; a0 is taken near OUT = 2.4 V and used at every code.

## With the bias and the ramp sink drawn

The clean-clone sign-off of commit cc7433a (`bash .ci/run`, every cell of the core extracted)
gives err_mv = 0.37 (typical), 1.93 (slow_cold) and 1.05 (fast_hot): met, with 0.07 mV to spare at
slow_cold. The transistors' V_REF at slow_cold moved to 2.41277 V (2.41300 V before), the model's
stayed at 2.41470 V; the search lands on 15 in the model and on 16 in the transistors, as before.

**A bench of the decision itself, tried and not taken.** To bring the model's search onto the
transistors' code, a bench that finds where the calibration's decision flips was tried: the OTA,
its bias and ramp sink, the comparator shifter with its auto-zero driven as in calibration, the
calibration cell on, a bisection over the input to 2 uV, CMP read 6 us after the release. With the
trim held at 16 it put the decision's null at X = -0.18, -0.20 and -0.06 mV (typical, slow_cold,
fast_hot), so the model's search would land on 15, 15 and 16; with the trim stepping from 0 to 16
under the auto-zero, as the search's first step does, at -0.21, -0.28 and -0.09 mV, the same
codes. The whole circuit keeps the trial 16 at slow_cold, so the decision in the whole circuit
differs from both benches by more than 0.2 mV in the other sense; the cause (the hold of X through
s2, the previous steps' history, OUT's load) is not traced. The operating-point figure (vcal from
model_ota) stays: it gives the same codes and is the simpler bench.
