* 6 dB pi pad, 50 ohm, as a test case of the S-parameter reading
* K = 10^(6/20) = 1.99526: shunt arms 50 (K+1)/(K-1) = 150.476 ohm, series arm
* 50 (K^2-1)/(2K) = 37.3519 ohm. By hand: S21 = 1/K (6.000 dB), S11 = 0.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
rsh1 p1 0  150.476
rse  p1 p2 37.3519
rsh2 p2 0  150.476
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 11 2.40e9 2.50e9
wrdata pad_6db_pi.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
