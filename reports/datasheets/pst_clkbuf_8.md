# pst_clkbuf_8

pst clkbuf, drive 8, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_8`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 80 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 45.04 | 13.76 | 3.27 | 45.04 | 13.76 | 3.27 |
| input capacitance | fF | 10.93 | 4.28 | 2.55 | 10.82 | 4.19 | 2.58 |
| tpd, output rising | ps | 158.5 | 203.2 | 0.78 | 217.0 | 295.8 | 0.73 |
| tpd, output falling | ps | 171.7 | 203.8 | 0.84 | 237.6 | 297.8 | 0.80 |
| output transition rise 10-90 % | ps | 190.7 | 233.2 | 0.82 | 238.3 | 309.4 | 0.77 |
| output transition fall 90-10 % | ps | 104.7 | 150.1 | 0.70 | 149.1 | 232.7 | 0.64 |
| energy per transition (from VPWR, load included) | fJ | 219.19 | 177.54 | 1.23 | 174.47 | 140.65 | 1.24 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 89.59 | 47.94 | 1.87 | 72.07 | 38.25 | 1.88 |
| leakage (mean of input low / high) | nA | 1.453 | 0.007677 | 189.21 | 9.474 | 0.007361 | 1287.08 |
| delay (mean of rise, fall) | ps | 165.1 | 203.5 | 0.81 | 227.3 | 296.8 | 0.77 |
