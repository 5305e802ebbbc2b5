# classic_inv_4

classic inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 12.51 | 6.26 | 2.00 | 12.51 | 6.26 | 2.00 |
| input capacitance | fF | 10.08 | 10.29 | 0.98 | 9.94 | 10.09 | 0.98 |
| tpd, output rising | ps | 94.9 | 122.4 | 0.78 | 116.9 | 161.7 | 0.72 |
| tpd, output falling | ps | 54.0 | 62.0 | 0.87 | 77.1 | 86.2 | 0.89 |
| output transition rise 10-90 % | ps | 169.5 | 205.8 | 0.82 | 212.0 | 273.3 | 0.78 |
| output transition fall 90-10 % | ps | 77.3 | 87.1 | 0.89 | 114.1 | 126.8 | 0.90 |
| energy per transition (from VPWR, load included) | fJ | 75.39 | 77.34 | 0.97 | 60.11 | 61.59 | 0.98 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 10.59 | 12.54 | 0.84 | 8.91 | 10.39 | 0.86 |
| leakage (mean of input low / high) | nA | 0.5139 | 0.003213 | 159.94 | 3.191 | 0.008501 | 375.36 |
| delay (mean of rise, fall) | ps | 74.5 | 92.2 | 0.81 | 97.0 | 124.0 | 0.78 |
