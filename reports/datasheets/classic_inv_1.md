# classic_inv_1

classic inv, drive 1, A -> Y. Reference: `sky130_fd_sc_hd__inv_1`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 10 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 |
| input capacitance | fF | 2.30 | 2.61 | 0.88 | 2.26 | 2.56 | 0.88 |
| tpd, output rising | ps | 95.4 | 117.7 | 0.81 | 118.4 | 157.1 | 0.75 |
| tpd, output falling | ps | 52.2 | 59.5 | 0.88 | 75.7 | 84.0 | 0.90 |
| output transition rise 10-90 % | ps | 170.1 | 195.1 | 0.87 | 214.6 | 264.1 | 0.81 |
| output transition fall 90-10 % | ps | 71.8 | 79.1 | 0.91 | 109.6 | 119.5 | 0.92 |
| energy per transition (from VPWR, load included) | fJ | 19.42 | 19.99 | 0.97 | 15.53 | 15.97 | 0.97 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 3.22 | 3.79 | 0.85 | 2.73 | 3.17 | 0.86 |
| leakage (mean of input low / high) | nA | 0.1285 | 0.0008111 | 158.38 | 0.7988 | 0.003242 | 246.39 |
| delay (mean of rise, fall) | ps | 73.8 | 88.6 | 0.83 | 97.0 | 120.5 | 0.81 |
