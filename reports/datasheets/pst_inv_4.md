# pst_inv_4

pst inv, drive 4, A -> Y. Reference: `sky130_fd_sc_hd__inv_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 30.03 | 6.26 | 4.80 | 30.03 | 6.26 | 4.80 |
| input capacitance | fF | 18.46 | 10.29 | 1.79 | 18.24 | 10.09 | 1.81 |
| tpd, output rising | ps | 97.6 | 122.4 | 0.80 | 120.6 | 161.7 | 0.75 |
| tpd, output falling | ps | 55.4 | 62.0 | 0.89 | 79.6 | 86.2 | 0.92 |
| output transition rise 10-90 % | ps | 162.5 | 205.8 | 0.79 | 202.8 | 273.3 | 0.74 |
| output transition fall 90-10 % | ps | 73.8 | 87.1 | 0.85 | 109.3 | 126.8 | 0.86 |
| energy per transition (from VPWR, load included) | fJ | 93.09 | 77.34 | 1.20 | 74.59 | 61.59 | 1.21 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 28.29 | 12.54 | 2.26 | 23.39 | 10.39 | 2.25 |
| leakage (mean of input low / high) | nA | 0.6258 | 0.003213 | 194.77 | 4.187 | 0.008501 | 492.53 |
| delay (mean of rise, fall) | ps | 76.5 | 92.2 | 0.83 | 100.1 | 124.0 | 0.81 |
