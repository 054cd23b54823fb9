* Stand-in L1: X = 50 ohm at 2.45 GHz with 0.5 ohm in series (Q = 100).
.subckt l1_standin a b
l1 a m 3.24806n
r1 m b 0.5
.ends l1_standin
