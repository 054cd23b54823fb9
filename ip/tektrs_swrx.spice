* tektrs_swrx: the shunt Rx switch M2 from P3 to vss, floated in its own deep n-well.
*
* a      P3 (0 V DC); M2's source is vss
* gdrv   gate drive from tektrs_drv (vdd in Tx, 0 in Rx); g is the internal gate node
* vdnw   deep n-well bias from the pump; dnw is the well itself
* bw     the isolated p-well, M2's body; held at vss through Rb
* sub    the substrate under the core: the poly resistors' third terminal
* vss    ground
*
* In Tx M2 shorts P3 so that L1 and C2 resonate into a high impedance at P2; its Ron
* sets the tank's Q and the Tx isolation (|S31| about Ron2 / 50).
*
* M2: 120 fingers of 4 um, L = 0.15 um, W = 480 um. Ron x W = 1086 ohm um at ss_hot
* (the ronw bench) gives Ron2 = 2.26 ohm at ss_hot and 1.60 ohm at tt (the architecture,
* Budgets: <= 2.5 ohm at ss_hot). Its off capacitance joins C3 in Rx, where the trim
* takes its spread.
* Junctions: 121 strips of 0.29 um x 4 um; a (the RF drain) on the 60 inner strips,
* vss on the 61 others with both ends; whole strip perimeters, gate edges included, as
* Magic extracts them.
.subckt tektrs_swrx a gdrv vdnw bw dnw sub vss
xm2 a g vss bw sky130_fd_pr__nfet_01v8 l=0.15 w=480 nf=120
+ ad={60*4*0.29} pd={60*2*(4+0.29)} as={61*4*0.29} ps={61*2*(4+0.29)}
* Rg 20 kOhm: the gate node's capacitance is 0.73 pF on, 0.37 pF off (tt), so
* omega Rg Cg = 224 on, 113 off (the design review, R5: >= 30); gate time constant
* about 14.6 ns (<= 50 ns).
xrg gdrv g sub sky130_fd_pr__res_high_po w=0.35 l=19.2
* Rb 20 kOhm: body to vss; 0.61 pF on the p-well, omega Rb Cb = 190 (>= 10).
xrb bw vss sub sky130_fd_pr__res_high_po w=0.35 l=19.2
* Rdnw 20 kOhm: 0.13 pF on the DNW, omega R C = 40 (>= 10); leakage current only.
xrd vdnw dnw sub sky130_fd_pr__res_high_po w=0.35 l=19.2
.ends tektrs_swrx
