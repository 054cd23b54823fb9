* tektrs_drv: gate drivers of M1 and M2, one CMOS inverter chain a gate.
*
* tx1, tx2   logic inputs (1 = switch on); g1 follows tx1, g2 follows tx2
* g1, g2     outputs into the switches' gate resistors (Rg 20 kOhm into about
*            0.5 pF (M1) and 0.8 pF (M2)); vdd, vss supply
*
* Two inverters a chain, 1.8 V devices, L = 0.15 um. The load is Rg: a driver of a few
* hundred ohm adds nothing to the gate time constant Rg Cg (10 to 15 ns, the
* architecture's mode-change row asks <= 50 ns). Output stage: n 2 um, p 4 um
* (about 400 ohm and 600 ohm at tt). First stage: n 0.84 um, p 1.68 um, so that its
* edge into the 6 um output stage is under 1 ns. In Tx each output also feeds the
* switch's gate divider (Rg + Rgd = 200 kOhm to vss, 9 uA at tt): the output stage's
* PMOS drops under 6 mV of it. Each mode change charges about 0.6 pF from vdd.
.subckt tektrs_drv tx1 tx2 g1 g2 vdd vss
* chain 1: tx1 -> n1 -> g1
xp11 n1 tx1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
+ ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
xn11 n1 tx1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
+ ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xp12 g1 n1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2
+ ad={2*0.29} as={2*2*0.29} pd={2*(2+0.29)} ps={2*2*(2+0.29)}
xn12 g1 n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* chain 2: tx2 -> n2 -> g2
xp21 n2 tx2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
+ ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
xn21 n2 tx2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
+ ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xp22 g2 n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2
+ ad={2*0.29} as={2*2*0.29} pd={2*(2+0.29)} ps={2*2*(2+0.29)}
xn22 g2 n2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
.ends tektrs_drv
