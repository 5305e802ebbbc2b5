# classic_inv_2

classic inv, drive 2, A -> Y. Reference: `sky130_fd_sc_hd__inv_2`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 20 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 10.01 | 3.75 | 2.67 | 10.01 | 3.75 | 2.67 |
| input capacitance | fF | 5.71 | 5.00 | 1.14 | 5.63 | 4.90 | 1.15 |
| tpd, output rising | ps | 98.5 | 114.8 | 0.86 | 122.3 | 152.3 | 0.80 |
| tpd, output falling | ps | 55.8 | 58.3 | 0.96 | 80.4 | 81.7 | 0.98 |
| output transition rise 10-90 % | ps | 173.3 | 190.1 | 0.91 | 218.7 | 255.5 | 0.86 |
| output transition fall 90-10 % | ps | 77.2 | 76.9 | 1.00 | 116.5 | 115.3 | 1.01 |
| energy per transition (from VPWR, load included) | fJ | 39.92 | 38.35 | 1.04 | 31.92 | 30.55 | 1.04 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 7.52 | 5.95 | 1.26 | 6.32 | 4.95 | 1.28 |
| leakage (mean of input low / high) | nA | 0.2569 | 0.001621 | 158.47 | 1.598 | 0.004263 | 374.76 |
| delay (mean of rise, fall) | ps | 77.2 | 86.5 | 0.89 | 101.3 | 117.0 | 0.87 |
