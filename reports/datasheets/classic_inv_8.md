# classic_inv_8

classic inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 17.52 | 11.26 | 1.56 | 17.52 | 11.26 | 1.56 |
| input capacitance | fF | 19.31 | 20.51 | 0.94 | 19.02 | 20.11 | 0.95 |
| tpd, output rising | ps | 100.3 | 122.8 | 0.82 | 122.5 | 162.3 | 0.75 |
| tpd, output falling | ps | 58.5 | 62.0 | 0.94 | 81.6 | 86.4 | 0.94 |
| output transition rise 10-90 % | ps | 183.4 | 207.4 | 0.88 | 226.2 | 275.4 | 0.82 |
| output transition fall 90-10 % | ps | 96.7 | 87.1 | 1.11 | 132.9 | 127.7 | 1.04 |
| energy per transition (from VPWR, load included) | fJ | 150.74 | 155.47 | 0.97 | 120.10 | 123.81 | 0.97 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 21.14 | 25.87 | 0.82 | 17.70 | 21.41 | 0.83 |
| leakage (mean of input low / high) | nA | 1.028 | 0.006466 | 158.94 | 6.382 | 0.01705 | 374.42 |
| delay (mean of rise, fall) | ps | 79.4 | 92.4 | 0.86 | 102.1 | 124.4 | 0.82 |
