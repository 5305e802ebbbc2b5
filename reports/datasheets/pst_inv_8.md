# pst_inv_8

pst inv, drive 8, A -> Y. Reference: `sky130_fd_sc_hd__inv_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 37.54 | 11.26 | 3.33 | 37.54 | 11.26 | 3.33 |
| input capacitance | fF | 29.75 | 20.51 | 1.45 | 29.31 | 20.11 | 1.46 |
| tpd, output rising | ps | 98.3 | 122.8 | 0.80 | 120.3 | 162.3 | 0.74 |
| tpd, output falling | ps | 58.1 | 62.0 | 0.94 | 81.5 | 86.4 | 0.94 |
| output transition rise 10-90 % | ps | 169.2 | 207.4 | 0.82 | 209.0 | 275.4 | 0.76 |
| output transition fall 90-10 % | ps | 88.3 | 87.1 | 1.01 | 122.1 | 127.7 | 0.96 |
| energy per transition (from VPWR, load included) | fJ | 179.27 | 155.47 | 1.15 | 143.52 | 123.81 | 1.16 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 49.67 | 25.87 | 1.92 | 41.12 | 21.41 | 1.92 |
| leakage (mean of input low / high) | nA | 1.252 | 0.006466 | 193.56 | 8.372 | 0.01705 | 491.18 |
| delay (mean of rise, fall) | ps | 78.2 | 92.4 | 0.85 | 100.9 | 124.4 | 0.81 |
