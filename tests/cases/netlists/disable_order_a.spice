* a stand-in ebufn whose output current steps down at set times, just above and just below 20% and 10% of its first value
* with A=0 it falls through 20% at 3 ns and through 10% at 5 ns; with A=1 half a nanosecond later
.subckt sg13g2_ebufn_2 Z A TE_B VDD VSS
V0 w0 VSS pwl(0 1 2n 1 2.01n 0.201 3n 0.201 3.01n 0.199 4n 0.199 4.01n 0.1005 5n 0.1005 5.01n 0.0995 7n 0.0995 7.01n 0)
V1 w1 VSS pwl(0 1 2n 1 2.01n 0.201 3.5n 0.201 3.51n 0.199 4.5n 0.199 4.51n 0.1005 5.5n 0.1005 5.51n 0.0995 7n 0.0995 7.01n 0)
B1 Z VSS I = v(A) > 0.6 ? -1e-3 * v(w1) : 1e-3 * v(w0)
RT TE_B VSS 1meg
.ends
