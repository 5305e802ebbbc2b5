# pst_clkbuf_16

pst clkbuf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 160 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 70.07 | 25.02 | 2.80 | 70.07 | 25.02 | 2.80 |
| input capacitance | fF | 18.65 | 8.23 | 2.27 | 18.43 | 8.06 | 2.29 |
| tpd, output rising | ps | 169.2 | 209.8 | 0.81 | 225.2 | 303.1 | 0.74 |
| tpd, output falling | ps | 184.6 | 209.9 | 0.88 | 248.7 | 304.6 | 0.82 |
| output transition rise 10-90 % | ps | 204.0 | 249.1 | 0.82 | 251.1 | 327.2 | 0.77 |
| output transition fall 90-10 % | ps | 143.7 | 165.6 | 0.87 | 186.0 | 250.4 | 0.74 |
| energy per transition (from VPWR, load included) | fJ | 426.29 | 354.70 | 1.20 | 338.03 | 280.98 | 1.20 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 167.08 | 95.50 | 1.75 | 133.23 | 76.18 | 1.75 |
| leakage (mean of input low / high) | nA | 2.905 | 0.01539 | 188.81 | 18.94 | 0.01471 | 1287.57 |
| delay (mean of rise, fall) | ps | 176.9 | 209.8 | 0.84 | 236.9 | 303.9 | 0.78 |
