# The hold's noise weighting on a long record of the model

**Question:** the noise estimate weights noise sampled anew each period by w² = α/(2-α) at V_REF.
Does a first-order hold, run as the controller runs it, give that weight?

**Run:** `make model-noise` (model/pavsc_model_noise_tb.sv), the controller's RTL around
model/pavsc_model.sv from enable, 3000 steady periods after 20 left out for the start-up's decay.
At each freeze (s2 opening) the model draws a Gaussian sample of rms VN_RMS = 1 mV, seeded
($dist_normal, SEED), and puts it on Q_X so that the closed loop's OUT moves by exactly that sample
in the period. The bench reads V_REF 1 ns after s3 opens in each refresh and compares its rms about
its mean with w times the samples' rms, w taken from the refresh the controller gives (t_r = 2 us,
38-39) and the model's τ_r: α = 1 - exp(-t_r/τ_r). It also runs the recursion
z[k] = z[k-1] + α (v[k] - z[k-1]) on the same samples. The make target fails unless the ratio
V_REF rms / (w · sample rms) lies within 0.9-1.1, and fails on a missing or garbled ratio.

**Results** (model only; each run takes about 7 s):

| run | α | w | sample rms (uV) | V_REF rms (uV) | w · sample rms (uV) | ratio |
|---|---|---|---|---|---|---|
| SEED=1 (τ_r = 12 us, the model's default) | 0.1535 | 0.2883 | 989.8 | 290.4 | 285.4 | 1.017 |
| SEED=2 | 0.1535 | 0.2883 | 990.9 | 290.7 | 285.7 | 1.018 |
| SEED=3 | 0.1535 | 0.2883 | 1014.4 | 288.5 | 292.5 | 0.986 |
| SEED=1 TAU_R=8.05e-6 (α as the transistors' at typical) | 0.2200 | 0.3516 | 989.8 | 352.8 | 348.0 | 1.014 |
| SEED=2 TAU_R=8.05e-6 | 0.2200 | 0.3516 | 990.9 | 353.2 | 348.3 | 1.014 |
| SEED=1 CODE=0 | 0.1535 | 0.2883 | 989.8 | 290.4 | 285.4 | 1.017 |

The recursion on the same samples gives the V_REF rms to the printed digit in every run, so the
model's hold is exactly first order; the 1-2% scatter of the ratio is that of an rms estimated from
3000 correlated samples. The weighting holds within 2%, inside the 10% the make target allows.
CODE=0 gives the same figures as code 15 because the sample is put on OUT, after the gain.
