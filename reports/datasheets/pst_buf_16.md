# pst_buf_16

pst buf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__buf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 160 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 70.07 | 27.53 | 2.55 | 70.07 | 27.53 | 2.55 |
| input capacitance | fF | 18.65 | 14.22 | 1.31 | 18.43 | 13.91 | 1.32 |
| tpd, output rising | ps | 169.2 | 172.5 | 0.98 | 225.2 | 235.4 | 0.96 |
| tpd, output falling | ps | 184.6 | 167.8 | 1.10 | 248.7 | 231.2 | 1.08 |
| output transition rise 10-90 % | ps | 204.0 | 238.4 | 0.86 | 251.1 | 309.5 | 0.81 |
| output transition fall 90-10 % | ps | 143.7 | 133.3 | 1.08 | 186.0 | 180.1 | 1.03 |
| energy per transition (from VPWR, load included) | fJ | 426.29 | 375.72 | 1.13 | 338.03 | 298.34 | 1.13 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 167.08 | 116.52 | 1.43 | 133.23 | 93.54 | 1.42 |
| leakage (mean of input low / high) | nA | 2.905 | 0.01787 | 162.54 | 18.94 | 0.04691 | 403.78 |
| delay (mean of rise, fall) | ps | 176.9 | 170.2 | 1.04 | 236.9 | 233.3 | 1.02 |
