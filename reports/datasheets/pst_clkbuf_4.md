# pst_clkbuf_4

pst clkbuf, drive 4, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 7.51 | 4.33 | 32.53 | 7.51 | 4.33 |
| input capacitance | fF | 6.41 | 2.23 | 2.88 | 6.34 | 2.18 | 2.90 |
| tpd, output rising | ps | 152.3 | 199.5 | 0.76 | 209.8 | 294.0 | 0.71 |
| tpd, output falling | ps | 163.3 | 204.6 | 0.80 | 226.8 | 300.4 | 0.76 |
| output transition rise 10-90 % | ps | 178.4 | 221.7 | 0.80 | 225.1 | 296.5 | 0.76 |
| output transition fall 90-10 % | ps | 97.4 | 145.1 | 0.67 | 140.6 | 226.7 | 0.62 |
| energy per transition (from VPWR, load included) | fJ | 111.65 | 88.90 | 1.26 | 89.16 | 70.53 | 1.26 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 46.84 | 24.10 | 1.94 | 37.96 | 19.33 | 1.96 |
| leakage (mean of input low / high) | nA | 0.7542 | 0.003844 | 196.23 | 4.988 | 0.00467 | 1068.25 |
| delay (mean of rise, fall) | ps | 157.8 | 202.1 | 0.78 | 218.3 | 297.2 | 0.73 |
