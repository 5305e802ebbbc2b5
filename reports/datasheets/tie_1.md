# tie_1

Tie cell, outputs HI and LO. Reference: `sky130_fd_sc_hd__conb_1` (extracted the same way, same ngspice session). Each output carries 10 fF and a resistor R to the opposite rail while VPWR ramps from 0 to VDD in 10 ns; levels are read 10 ns later.

| figure | unit | tt cell | tt kit | ss cell | ss kit |
|---|---|---|---|---|---|
| area | um^2 | 10.01 | 3.75 | 10.01 | 3.75 |
| leakage (no load) | nA | 3.64e-06 | 3.57e-06 | 3.24e-06 | 3.18e-06 |
| smallest swept R that powers up right | Ohm | 500 k | 10 k | 500 k | 10 k |
| HI / LO with R = 10 k | V | 0.000 / 1.800 | 1.741 / 0.059 | 0.000 / 1.600 | 1.548 / 0.053 |
| HI / LO with R = 30 k | V | 0.000 / 1.800 | 1.780 / 0.020 | 0.000 / 1.600 | 1.582 / 0.018 |
| HI / LO with R = 100 k | V | 0.000 / 1.800 | 1.794 / 0.006 | 0.000 / 1.600 | 1.595 / 0.005 |
| HI / LO with R = 200 k | V | 0.002 / 1.793 | 1.797 / 0.003 | 0.002 / 1.594 | 1.597 / 0.003 |
| HI / LO with R = 300 k | V | 0.015 / 1.762 | 1.798 / 0.002 | 0.017 / 1.566 | 1.598 / 0.002 |
| HI / LO with R = 400 k | V | 0.083 / 1.703 | 1.798 / 0.002 | 0.080 / 1.514 | 1.599 / 0.001 |
| HI / LO with R = 500 k | V | 1.781 / 0.008 | 1.799 / 0.001 | 1.579 / 0.010 | 1.599 / 0.001 |
| HI / LO with R = 700 k | V | 1.786 / 0.006 | 1.799 / 0.001 | 1.585 / 0.007 | 1.599 / 0.001 |
| HI / LO with R = 1000 k | V | 1.791 / 0.004 | 1.799 / 0.001 | 1.590 / 0.005 | 1.599 / 0.001 |

Our tie is two cross-coupled devices (no gate on a rail). With a strong enough load pulling against both outputs at power-up it settles in the state HI = 0, LO = 1, in which both devices are off; the kit's conb_1 (poly resistors to the rails) has no such state.
