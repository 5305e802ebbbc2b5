# pst_buf_16

pst buf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__buf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 160 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 80.08 | 27.53 | 2.91 | 80.08 | 27.53 | 2.91 |
| input capacitance | fF | 25.29 | 14.22 | 1.78 | 24.97 | 13.91 | 1.79 |
| tpd, output rising | ps | 159.9 | 172.5 | 0.93 | 207.4 | 235.4 | 0.88 |
| tpd, output falling | ps | 160.6 | 167.8 | 0.96 | 215.3 | 231.2 | 0.93 |
| output transition rise 10-90 % | ps | 202.2 | 238.4 | 0.85 | 247.8 | 309.5 | 0.80 |
| output transition fall 90-10 % | ps | 129.4 | 133.3 | 0.97 | 169.9 | 180.1 | 0.94 |
| energy per transition (from VPWR, load included) | fJ | 436.54 | 375.72 | 1.16 | 347.07 | 298.34 | 1.16 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 177.34 | 116.52 | 1.52 | 142.27 | 93.54 | 1.52 |
| leakage (mean of input low / high) | nA | 3.218 | 0.01787 | 180.05 | 21.04 | 0.04691 | 448.42 |
| delay (mean of rise, fall) | ps | 160.2 | 170.2 | 0.94 | 211.4 | 233.3 | 0.91 |
