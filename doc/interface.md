# tektrs interface rules

The rules a user of tektrs keeps. They come from the architecture's Interface paragraph
and from both reviews of the plan; the datasheet (doc/datasheet.md) carries them with its figures.

| Rule | Why |
|---|---|
| P1, P2 and P3 sit at 0 V DC. The PA and the LNA connect through their own AC-coupled matching networks; no bias is fed through a port. | L1 and M2 join the ports to vss, and the switches' bias assumes 0 V on their sources and drains (first review, R9). |
| The PA may drive P1 only while READY is high. | READY high means the deep n-wells are biased and the Tx state has settled; with the wells unbiased the junctions conduct at 18 dBm (first review, R3). After an off mode shorter than 4 us READY can rise with the wells under 3.3 V (failing; the datasheet's off mode). |
| In Rx (TX low) the power available at P1 stays at or under the Rx-mode limit, -5 dBm. | Above about -2 dBm M1's P2-side junction forward-biases through its body bootstrap past the kit's 0.3 V; above 11.7 dBm its floating gate turns on and its terminal pairs pass 1.95 V (rx_pa, first review R6). |
| Whatever takes READY low (TX falling, EN falling, the wells' bias lost, the clock stopped), READY falls at once and the switches hold the Tx state for the PA-off time, at least 120 ns from READY's fall; the PA must stop within that time. | M1 must open only after the PA has stopped (second review, case 1; the review of the signed-off design, S1). With the clock running the hold is 120-160 ns (the controller); with the clock stopped the pump's timer holds M1 130-280 ns from dnw_ok's fall, which the clock's loss brings 45-100 ns after the last edge. |
| EN low, once the exit is done, is the off mode: the pump's clock is gated at its input, its comparators, linear stage and timers are off, its bandgap idles at a tenth of its current with its reference held (the pump 0.47-0.89 uA from VDD, pump_off in the sign-off run of 2026-12-24; with the gate drivers' leakage VDD's current passes 1 uA at ff_hot, failing), and both switches open, whatever TX is. | The chip's standby (the review of the signed-off design, S6); a bandgap stopped with EN took 2.5-4 us to settle from zero, against 2 us from EN to READY, so it idles (the design notes, failures 47-52). |
| rst_n is a pin of its own, apart from EN. Hold it low from power-up until VDD and VDDD are up; reset gives tx1, tx2, the pump enable and READY low. | The controller's flip-flops power up in any state (second review, case 5). |
| VDD feeds the pump and the gate drivers; VDDD feeds the controller logic. | The supply-current row counts the pump and drivers alone. |
| EN starts the pump; CLK is a 25 MHz clock from the chip and runs whenever EN is high or an exit is under way. | The pump runs from it; a clock stopped in Tx takes READY low and ends in an exit timed by the pump alone. |
| T2..T0 is the Rx trim code, set by the trim procedure at each corner. | The pi match's centre moves across process. |
