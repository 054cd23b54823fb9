* tektrs_top: the whole T/R switch, pins final.
*
* p1 PA, p2 antenna, p3 LNA (all at 0 V DC; PA and LNA AC-coupled)
* tx      1 = transmit, 0 = receive
* en      pump enable; clk the 25 MHz pump clock (also the controller's clock)
* rst_n   the controller's reset, apart from en (second review of the plan, case 5)
* t0..t2  receive-match trim code, straight to the trim bank
* ready   the PA may drive p1 only while it is high: the deep n-wells are biased and
*         the Tx state has settled (after an off mode shorter than 4 us it can rise with
*         the wells under 3.3 V: failing, in the pending list)
* vdd     supply of the pump and the gate drivers (the supply-current row)
* vddd    supply of the controller logic
*
* rsub    substrate resistance from the wells' substrate to vss (see tektrs_rf)
* wellcj  tektrs_rf's well diodes: 0 their DC-only copies (the drawn core's extraction
*         holds the wells' capacitance), 1 in full (the schematic core); see tektrs_rf
*
* The controller (rtl/tektrs_ctrl.sv) is its flow's gate netlist on the kit's
* sky130_fd_sc_hd cells in transistors, generated into build/ctrl/ by `make flow`
* (tools/ctrl_spice.py). Between the pins and drv and pump: tx1, tx2, pump_en from it,
* dnw_ok to it. tektrs_sw holds the same rf, drv and pump without it, for the analog
* benches; the instance names here are the same, so a probe reads the same node in both.
.include tektrs_rf.spice
.include tektrs_drv.spice
.include tektrs_pump.spice
.include ../build/ctrl/tektrs_ctrl.spice

.subckt tektrs_top p1 p2 p3 tx en clk rst_n t0 t1 t2 ready vdd vddd vss params: rsub=200 wellcj=0
xctrl clk rst_n en tx dnw_ok dnw_hold pump_en tx1 tx2 ready vddd vss tektrs_ctrl
xrf   p1 p2 p3 g1 g2 vdnw t0 t1 t2 vss tektrs_rf rsub={rsub} wellcj={wellcj}
xdrv  tx1 tx2 g1 g2 vdd vss tektrs_drv
xpump clk pump_en vdnw dnw_ok dnw_hold vdd vss tektrs_pump
.ends tektrs_top
