# Model records

Records too long for CI run on the model, fed by the block figures of a CI run.

## PWD at 10 uA over PRBS-15

`make records RUN=...` runs model.pwd_ns over one period of PRBS-15 (x^15 + x^14 + 1, 32767 bits, 0.05 ns steps) at each corner, with the swing, f0, Q, chain skew and threshold error that the model bench printed there. Run on the folders of the clean-clone CI run of 50de71e (3 min of CPU):

| corner | largest (ns) | smallest (ns) | within 1.5 ns |
|---|---|---|---|
| tt | +0.058 | -0.090 | yes |
| ss_cold | +0.068 | -0.089 | yes |
| ss_hot | -0.071 | -0.215 | yes |
| ff_cold | +0.045 | -0.098 | yes |

PRBS-15 holds runs of up to 15 ones and 14 zeros, so its single bits after a long run come out narrower than anything in PRBS-7 (smallest +0.02 ns at tt on PRBS-7 in the model). The model follows neither the AGC gate's pattern dependence nor the limit cycle at ss_hot, so these widths are the linear part alone (note "Model bench").

## Not run

- The trim DAC over every code with mismatch. The yield bench does not measure bit weights, so the model has no per-sample DAC to sweep.
- The AGC over the whole input range. The model has no AGC loop.
- PWD against peak current from 10 to 500 uA. The model bench fits the TIA at 10 uA only.
