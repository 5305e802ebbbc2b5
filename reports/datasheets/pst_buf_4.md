# pst_buf_4

pst buf, drive 4, A -> X. Reference: `sky130_fd_sc_hd__buf_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 7.51 | 4.33 | 32.53 | 7.51 | 4.33 |
| input capacitance | fF | 6.41 | 2.48 | 2.58 | 6.34 | 2.43 | 2.61 |
| tpd, output rising | ps | 152.3 | 177.5 | 0.86 | 209.8 | 249.9 | 0.84 |
| tpd, output falling | ps | 163.3 | 193.1 | 0.85 | 226.8 | 271.7 | 0.83 |
| output transition rise 10-90 % | ps | 178.4 | 206.8 | 0.86 | 225.1 | 277.2 | 0.81 |
| output transition fall 90-10 % | ps | 97.4 | 112.7 | 0.86 | 140.6 | 161.3 | 0.87 |
| energy per transition (from VPWR, load included) | fJ | 111.65 | 92.27 | 1.21 | 89.16 | 73.28 | 1.22 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 46.84 | 27.47 | 1.71 | 37.96 | 22.08 | 1.72 |
| leakage (mean of input low / high) | nA | 0.7542 | 0.004084 | 184.69 | 4.988 | 0.01178 | 423.38 |
| delay (mean of rise, fall) | ps | 157.8 | 185.3 | 0.85 | 218.3 | 260.8 | 0.84 |
