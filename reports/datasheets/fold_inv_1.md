# fold_inv_1

fold inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 10 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 12.51 | 3.75 | 3.33 | 12.51 | 3.75 | 3.33 |
| input capacitance | fF | 4.19 | 2.61 | 1.61 | 4.13 | 2.56 | 1.61 |
| tpd, output rising | ps | 66.9 | 117.7 | 0.57 | 82.9 | 157.1 | 0.53 |
| tpd, output falling | ps | 39.8 | 59.5 | 0.67 | 56.8 | 84.0 | 0.68 |
| output transition rise 10-90 % | ps | 108.5 | 195.1 | 0.56 | 137.2 | 264.1 | 0.52 |
| output transition fall 90-10 % | ps | 52.3 | 79.1 | 0.66 | 75.7 | 119.5 | 0.63 |
| energy per transition (from VPWR, load included) | fJ | 22.33 | 19.99 | 1.12 | 17.91 | 15.97 | 1.12 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 6.13 | 3.79 | 1.62 | 5.11 | 3.17 | 1.61 |
| leakage (mean of input low / high) | nA | 0.2124 | 0.0008111 | 261.81 | 1.4 | 0.003242 | 431.83 |
| delay (mean of rise, fall) | ps | 53.3 | 88.6 | 0.60 | 69.9 | 120.5 | 0.58 |
