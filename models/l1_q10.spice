* l1_q10: the pi match's inductor L1 as a lumped model, Q = 10 at 2.45 GHz.
* X_L = 2*pi*2.45 GHz * 3.25 nH = 50.03 ohm (the architecture, Block diagram:
* X_L1 = X_C2 = X_C3 = 50 ohm); series R = X_L / Q = 5.003 ohm.
* Series R only: Q rises with frequency, which is close enough over 2.40-2.50 GHz.
.subckt l1_q10 a b
l1 a m 3.25n
r1 m b 5.003
.ends l1_q10
