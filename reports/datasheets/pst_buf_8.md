# pst_buf_8

pst buf, drive 8, A -> X. Reference: `sky130_fd_sc_hd__buf_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 50.05 | 15.01 | 3.33 | 50.05 | 15.01 | 3.33 |
| input capacitance | fF | 13.83 | 7.18 | 1.93 | 13.65 | 7.03 | 1.94 |
| tpd, output rising | ps | 142.7 | 167.0 | 0.85 | 191.6 | 230.8 | 0.83 |
| tpd, output falling | ps | 145.7 | 163.6 | 0.89 | 199.3 | 228.5 | 0.87 |
| output transition rise 10-90 % | ps | 184.8 | 214.8 | 0.86 | 229.7 | 284.5 | 0.81 |
| output transition fall 90-10 % | ps | 106.0 | 111.0 | 0.95 | 146.5 | 157.7 | 0.93 |
| energy per transition (from VPWR, load included) | fJ | 223.15 | 187.90 | 1.19 | 177.92 | 149.20 | 1.19 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 93.55 | 58.30 | 1.60 | 75.52 | 46.80 | 1.61 |
| leakage (mean of input low / high) | nA | 1.637 | 0.008923 | 183.46 | 10.77 | 0.02457 | 438.34 |
| delay (mean of rise, fall) | ps | 144.2 | 165.3 | 0.87 | 195.4 | 229.6 | 0.85 |
