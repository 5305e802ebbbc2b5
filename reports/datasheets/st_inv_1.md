# st_inv_1

st inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 10 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 15.01 | 3.75 | 4.00 | 15.01 | 3.75 | 4.00 |
| input capacitance | fF | 6.52 | 2.61 | 2.50 | 6.44 | 2.56 | 2.52 |
| tpd, output rising | ps | 104.5 | 117.7 | 0.89 | 130.6 | 157.1 | 0.83 |
| tpd, output falling | ps | 55.3 | 59.5 | 0.93 | 83.5 | 84.0 | 0.99 |
| output transition rise 10-90 % | ps | 213.9 | 195.1 | 1.10 | 271.6 | 264.1 | 1.03 |
| output transition fall 90-10 % | ps | 98.7 | 79.1 | 1.25 | 150.6 | 119.5 | 1.26 |
| energy per transition (from VPWR, load included) | fJ | 27.30 | 19.99 | 1.37 | 22.11 | 15.97 | 1.38 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 11.10 | 3.79 | 2.93 | 9.31 | 3.17 | 2.94 |
| leakage (mean of input low / high) | nA | 0.1844 | 0.0008111 | 227.38 | 1.298 | 0.003242 | 400.39 |
| delay (mean of rise, fall) | ps | 79.9 | 88.6 | 0.90 | 107.0 | 120.5 | 0.89 |
