# tie_1

Tie cell, outputs HI and LO. Reference: `sky130_fd_sc_hd__conb_1` (extracted the same way, same ngspice session). Each output carries 10 fF and a resistor R to the opposite rail while VPWR ramps from 0 to VDD in 10 ns; levels are read 10 ns later.

Run: `make -j6 -f flow/timing.mk datasheets` on commit 9c787fb with uncommitted changes, cores 0-5 of 8 (x86_64, AMD EPYC), 2026-12-18 00:30 UTC; the ngspice results it reads (timing/characterise.py, one session per cell and corner) written 2026-12-18 00:18 UTC.

| figure | unit | tt cell | tt kit | ss cell | ss kit | ff cell | ff kit |
|---|---|---|---|---|---|---|---|
| area | um^2 | 10.01 | 3.75 | 10.01 | 3.75 | 10.01 | 3.75 |
| leakage (no load) | nA | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| smallest swept R that powers up right | Ohm | 30 k | 10 k | 100 k | 10 k | 30 k | 10 k |
| HI / LO with R = 10 k | V | 0.527 / 1.076 | 1.741 / 0.059 | 0.404 / 1.087 | 1.548 / 0.053 | 0.659 / 1.028 | 1.886 / 0.064 |
| HI / LO with R = 30 k | V | 1.468 / 0.149 | 1.780 / 0.020 | 0.628 / 0.905 | 1.582 / 0.018 | 1.654 / 0.111 | 1.928 / 0.022 |
| HI / LO with R = 100 k | V | 1.705 / 0.040 | 1.794 / 0.006 | 1.493 / 0.055 | 1.595 / 0.005 | 1.862 / 0.032 | 1.943 / 0.007 |
| HI / LO with R = 200 k | V | 1.753 / 0.020 | 1.797 / 0.003 | 1.547 / 0.027 | 1.597 / 0.003 | 1.906 / 0.016 | 1.947 / 0.003 |
| HI / LO with R = 300 k | V | 1.768 / 0.013 | 1.798 / 0.002 | 1.565 / 0.018 | 1.598 / 0.002 | 1.921 / 0.011 | 1.948 / 0.002 |
| HI / LO with R = 400 k | V | 1.776 / 0.010 | 1.798 / 0.002 | 1.574 / 0.013 | 1.599 / 0.001 | 1.928 / 0.008 | 1.948 / 0.002 |
| HI / LO with R = 500 k | V | 1.781 / 0.008 | 1.799 / 0.001 | 1.579 / 0.010 | 1.599 / 0.001 | 1.932 / 0.006 | 1.949 / 0.001 |
| HI / LO with R = 700 k | V | 1.786 / 0.006 | 1.799 / 0.001 | 1.585 / 0.007 | 1.599 / 0.001 | 1.937 / 0.005 | 1.949 / 0.001 |
| HI / LO with R = 1000 k | V | 1.791 / 0.004 | 1.799 / 0.001 | 1.589 / 0.005 | 1.599 / 0.001 | 1.941 / 0.003 | 1.949 / 0.001 |

Our tie is two cross-coupled devices (no gate on a rail) and two diode-connected starters (`topologies/tie.topo`): the state HI = 0, LO = 1, in which both cross-coupled devices are off, turns the starters on, so the cell cannot latch there. Under a load much stronger than a gate (tens of kOhm to the opposite rail) its levels sag, where the kit's conb_1 (poly resistors to the rails) holds them.
