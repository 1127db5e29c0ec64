* -----------------------------------------------------------------------------
* parallel_tank.spice   Parallel L-C resonating at 49.7 MHz
* -----------------------------------------------------------------------------

* 10 nH and 0.5 ohm across 1 nF resonate at 49.7 MHz, far below 433 MHz
.subckt tank P1 P2 REF
L1  P1  n1  10n
R1  n1  P2  0.5
C1  P1  P2  1000p
.ends tank
