# classic_inv_2

classic inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 20 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 |
| input capacitance | fF | 5.83 | 5.00 | 1.17 | 5.76 | 4.90 | 1.18 |
| tpd, output rising | ps | 98.8 | 114.8 | 0.86 | 122.8 | 152.3 | 0.81 |
| tpd, output falling | ps | 53.2 | 58.3 | 0.91 | 75.8 | 81.7 | 0.93 |
| output transition rise 10-90 % | ps | 173.6 | 190.1 | 0.91 | 219.2 | 255.5 | 0.86 |
| output transition fall 90-10 % | ps | 72.7 | 76.9 | 0.95 | 108.3 | 115.3 | 0.94 |
| energy per transition (from VPWR, load included) | fJ | 40.04 | 38.35 | 1.04 | 32.03 | 30.55 | 1.05 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 7.64 | 5.95 | 1.28 | 6.43 | 4.95 | 1.30 |
| leakage (mean of input low / high) | nA | 0.2571 | 0.001621 | 158.56 | 1.599 | 0.004263 | 375.08 |
| delay (mean of rise, fall) | ps | 76.0 | 86.5 | 0.88 | 99.3 | 117.0 | 0.85 |
