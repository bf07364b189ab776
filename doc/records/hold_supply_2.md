# Held VREF against a VDDA step, attempt 2

As attempt 1, with a cascode on the vbp stack's sink: MSKC (nfet_01v8_lvt 2/2, gate on vbn) between
MSK1 and vbp. In a static sweep of bias_gen and vbuf the sink's current moved 12.6%/V without the
cascode and 1.9%/V with it, and vbp then tracks VDDA at 0.998 V/V.

Command: `signoff sim signoff/canvell.toml hold_step --corner tt` on a scratch copy whose vbuf
netlist carries MSKC (schematic vbuf and bias_gen, extracted core), 2026-12-25.

| run | held VREF shift (mV/V) | ibias_buf (%/V) |
|---|---|---|
| up, 1.80 to 1.98 V | 0.818 | 0.58 |
| down, 1.80 to 1.62 V | 0.851 | 0.87 |

Result: 0.85 mV/V against 0.25. The output devices' quiescent current still moves 36%/V, because the
floating pair's drain-source voltages span the supply.
