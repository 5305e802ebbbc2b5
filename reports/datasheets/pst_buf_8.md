# pst_buf_8

pst buf, drive 8, A -> X. Reference: `sky130_fd_sc_hd__buf_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 45.04 | 15.01 | 3.00 | 45.04 | 15.01 | 3.00 |
| input capacitance | fF | 10.93 | 7.18 | 1.52 | 10.82 | 7.03 | 1.54 |
| tpd, output rising | ps | 158.5 | 167.0 | 0.95 | 217.0 | 230.8 | 0.94 |
| tpd, output falling | ps | 171.7 | 163.6 | 1.05 | 237.6 | 228.5 | 1.04 |
| output transition rise 10-90 % | ps | 190.7 | 214.8 | 0.89 | 238.3 | 284.5 | 0.84 |
| output transition fall 90-10 % | ps | 104.7 | 111.0 | 0.94 | 149.1 | 157.7 | 0.95 |
| energy per transition (from VPWR, load included) | fJ | 219.19 | 187.90 | 1.17 | 174.47 | 149.20 | 1.17 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 89.59 | 58.30 | 1.54 | 72.07 | 46.80 | 1.54 |
| leakage (mean of input low / high) | nA | 1.453 | 0.008923 | 162.79 | 9.474 | 0.02457 | 385.67 |
| delay (mean of rise, fall) | ps | 165.1 | 165.3 | 1.00 | 227.3 | 229.6 | 0.99 |
