## Hold at 70 C

| corner | frames | drift over the record (mV) |
|---|---|---|
| tt | 10 | 0.002 |
| ff | 10 | 0.009 |
