# pst_clkbuf_16

pst clkbuf, drive 16, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_16`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 160 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 70.07 | 25.02 | 2.80 | 70.07 | 25.02 | 2.80 |
| input capacitance | fF | 17.62 | 8.23 | 2.14 | 17.43 | 8.06 | 2.16 |
| tpd, output rising | ps | 176.4 | 209.8 | 0.84 | 245.2 | 303.1 | 0.81 |
| tpd, output falling | ps | 185.6 | 209.9 | 0.88 | 257.6 | 304.6 | 0.85 |
| output transition rise 10-90 % | ps | 210.7 | 249.1 | 0.85 | 259.8 | 327.2 | 0.79 |
| output transition fall 90-10 % | ps | 158.4 | 165.6 | 0.96 | 219.2 | 250.4 | 0.88 |
| energy per transition (from VPWR, load included) | fJ | 406.45 | 354.70 | 1.15 | 322.69 | 280.98 | 1.15 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 147.25 | 95.50 | 1.54 | 117.89 | 76.18 | 1.55 |
| leakage (mean of input low / high) | nA | 2.898 | 0.01539 | 188.28 | 18.88 | 0.01471 | 1283.31 |
| delay (mean of rise, fall) | ps | 181.0 | 209.8 | 0.86 | 251.4 | 303.9 | 0.83 |
