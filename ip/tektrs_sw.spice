* tektrs_sw: the switch with its gate drivers and its pump, the controller's outputs
* as pins: everything of tektrs_top but the controller.
*
* p1 PA, p2 antenna, p3 LNA (all at 0 V DC; PA and LNA AC-coupled)
* tx1     drives M1's gate (g1): high turns M1 on, P1 to P2
* tx2     drives M2's gate (g2): high turns M2 on, P3 to vss
* pump_en the pump's enable; clk the 25 MHz pump clock
* t0..t2  receive-match trim code, straight to the trim bank
* dnw_ok  the pump's flag: the deep n-wells are biased (tektrs_pump's header: after an
*         off mode shorter than 4 us it can rise with them under 3.3 V, failing)
* vdd     supply of the pump and the gate drivers (the supply-current row)
*
* The analog benches (tx_comp, pump, rx_pa) drive tx1 and tx2 straight from the bench,
* so that each judges the analog circuit alone; the mode bench runs tektrs_top, with
* the controller's gate netlist between the pins and these.
*
* rsub    substrate resistance from the wells' substrate to vss (see tektrs_rf)
* wellcj  tektrs_rf's well diodes: 0 their DC-only copies (the drawn core's extraction
*         holds the wells' capacitance), 1 in full (the schematic core); see tektrs_rf
.include tektrs_rf.spice
.include tektrs_drv.spice
.include tektrs_pump.spice

.subckt tektrs_sw p1 p2 p3 tx1 tx2 pump_en clk t0 t1 t2 dnw_ok vdd vss params: rsub=200 wellcj=0
xrf   p1 p2 p3 g1 g2 vdnw t0 t1 t2 vss tektrs_rf rsub={rsub} wellcj={wellcj}
xdrv  tx1 tx2 g1 g2 vdd vss tektrs_drv
xpump clk pump_en vdnw dnw_ok dnw_hold vdd vss tektrs_pump
.ends tektrs_sw
