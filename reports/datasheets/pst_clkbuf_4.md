# pst_clkbuf_4

pst clkbuf, drive 4, A -> X. Reference: `sky130_fd_sc_hd__clkbuf_4`, extracted from its layout by the same Magic commands (R by extresist, C) and simulated in the same ngspice session as this cell (bench/characterise.py). Load 40 fF, input ramp 50 ps 10-90 %. Models: `combined/sky130.lib.spice`; tt = 1.8 V 25 C, ss = 1.6 V 100 C.

| figure | unit | tt cell | tt kit | tt ratio | ss cell | ss kit | ss ratio |
|---|---|---|---|---|---|---|---|
| area | um^2 | 32.53 | 7.51 | 4.33 | 32.53 | 7.51 | 4.33 |
| input capacitance | fF | 5.93 | 2.23 | 2.66 | 5.87 | 2.18 | 2.69 |
| tpd, output rising | ps | 164.1 | 199.5 | 0.82 | 235.0 | 294.0 | 0.80 |
| tpd, output falling | ps | 170.4 | 204.6 | 0.83 | 243.0 | 300.4 | 0.81 |
| output transition rise 10-90 % | ps | 178.4 | 221.7 | 0.80 | 227.4 | 296.5 | 0.77 |
| output transition fall 90-10 % | ps | 118.2 | 145.1 | 0.81 | 181.6 | 226.7 | 0.80 |
| energy per transition (from VPWR, load included) | fJ | 107.01 | 88.90 | 1.20 | 85.36 | 70.53 | 1.21 |
|   of which internal (load C*VDD^2/2 removed) | fJ | 42.21 | 24.10 | 1.75 | 34.16 | 19.33 | 1.77 |
| leakage (mean of input low / high) | nA | 0.7524 | 0.003844 | 195.75 | 4.971 | 0.00467 | 1064.60 |
| delay (mean of rise, fall) | ps | 167.2 | 202.1 | 0.83 | 239.0 | 297.2 | 0.80 |
