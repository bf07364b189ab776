# Held VREF against a VDDA step, attempt 3

As attempt 2, with the floating pair MFP and MFN as 4/4 units instead of 2/2, for less drain
conductance across the supply. In the static sweep the output devices' current moved 25%/V.

Command: `signoff sim signoff/canvell.toml hold_step --corner tt` on a scratch copy whose vbuf
netlist carries MSKC and the 4/4 floating pair (schematic vbuf and bias_gen, extracted core),
2026-12-25.

| run | held VREF shift (mV/V) | ibias_buf (%/V) |
|---|---|---|
| up, 1.80 to 1.98 V | 0.692 | 0.58 |
| down, 1.80 to 1.62 V | 0.719 | 0.87 |

Result: 0.72 mV/V against 0.25, the best of the three. It is not kept: the stab bench on the same
copy gave a follower margin of 43.9 deg at tt and 39.3 deg at ff, and 29.0 deg with 1 uA sourced at
ff, below the 50 and 45 deg rows.
