# Held VREF against a VDDA step, attempt 1

vbuf as built: class-AB output with a floating pair (MFP, MFN 2/2 lvt), its vbp stack sunk by
MSK1 and MSK2 (2/2 lvt in series) with no cascode, tail of six pfet_01v8 1/4 units. bias_gen with
the cascoded ibias_buf.

Command: `signoff sim signoff/canvell.toml hold_step --corner tt` (schematic vbuf and bias_gen,
extracted core), 2026-12-25.

| run | held VREF shift (mV/V) | ibias_buf (%/V) |
|---|---|---|
| up, 1.80 to 1.98 V | 0.960 | 0.58 |
| down, 1.80 to 1.62 V | 0.993 | 0.87 |

Result: 0.99 mV/V against 0.25. HOLD itself moves 0.19 mV/V and vbuf's offset 0.78 mV/V (VREF
minus HOLD read from the same records before the step and before the refresh).
