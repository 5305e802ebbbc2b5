# pst_buf_4

pst buf, drive 4, A -> X. Reference: `sky130_fd_sc_hd__buf_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 35.03 | 7.51 | 4.67 | 35.03 | 7.51 | 4.67 |
| input capacitance | fF | 10.76 | 2.48 | 4.33 | 10.65 | 2.43 | 4.38 |
| tpd, output rising | ps | 130.5 | 177.5 | 0.73 | 177.2 | 249.9 | 0.71 |
| tpd, output falling | ps | 131.1 | 193.1 | 0.68 | 181.7 | 271.7 | 0.67 |
| output transition rise 10-90 % | ps | 168.8 | 206.8 | 0.82 | 213.4 | 277.2 | 0.77 |
| output transition fall 90-10 % | ps | 92.7 | 112.7 | 0.82 | 133.5 | 161.3 | 0.83 |
| energy per transition (from VPWR, load included) | fJ | 115.03 | 92.27 | 1.25 | 92.14 | 73.28 | 1.26 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 50.23 | 27.47 | 1.83 | 40.94 | 22.08 | 1.85 |
| leakage (mean of input low / high) | nA | 0.8827 | 0.004084 | 216.14 | 5.786 | 0.01178 | 491.11 |
| delay (mean of rise, fall) | ps | 130.8 | 185.3 | 0.71 | 179.5 | 260.8 | 0.69 |
