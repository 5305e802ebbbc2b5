# pst_buf_2

pst buf, drive 2, A -> X. Reference: `sky130_fd_sc_hd__buf_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 20 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 5.00 | 6.50 | 32.53 | 5.00 | 6.50 |
| input capacitance | fF | 6.12 | 1.87 | 3.26 | 6.04 | 1.83 | 3.30 |
| tpd, output rising | ps | 148.4 | 163.7 | 0.91 | 204.2 | 238.3 | 0.86 |
| tpd, output falling | ps | 153.8 | 170.5 | 0.90 | 213.9 | 247.6 | 0.86 |
| output transition rise 10-90 % | ps | 181.9 | 197.0 | 0.92 | 230.6 | 266.1 | 0.87 |
| output transition fall 90-10 % | ps | 109.4 | 102.3 | 1.07 | 152.4 | 150.2 | 1.02 |
| energy per transition (from VPWR, load included) | fJ | 74.10 | 46.91 | 1.58 | 59.59 | 37.29 | 1.60 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 41.70 | 14.51 | 2.87 | 33.99 | 11.69 | 2.91 |
| leakage (mean of input low / high) | nA | 0.4973 | 0.00234 | 212.52 | 3.394 | 0.005803 | 584.82 |
| delay (mean of rise, fall) | ps | 151.1 | 167.1 | 0.90 | 209.1 | 243.0 | 0.86 |
