# tektrs review table

The project's own table of the findings of the design review of the architecture plan
(the design review, its table of findings R1 to R12): for each, the test or run that
answers it in the project and its result. Figures from the sign-off run are in the
README's table (`signoff run signoff/tektrs.toml`); design runs are described in the
design notes. The cases of the second review of the plan are in the second review's
table (Second review of the plan: cases).

| # | Finding | Test or run | Result |
|---|---|---|---|
| R1 | Pump cannot reach 3.3 V at ss_cold | The pump bench (`signoff sim signoff/tektrs.toml pump --corner ss_cold`, whole top from EN rising) prints each stage's node (n1_v, n2_v) and both DNWs at 2 us (dnw1_2us_v, dnw2_2us_v), and t_33_us; design run of the pump with its regulation tied off | Transfer switches free of body effect and threshold drop (latched doubler stages, 5 V devices with bodies on stage DC nodes). At ss_cold: n1 2.95 V, n2 4.13 V, DNW 4.12 V at 2 us; DNW at 3.3 V 0.53 us after EN (budget 1 us); unregulated the pump reaches 4.72 V (2.91 x VDD), not the diode pump's 2.9 V. Row dnw_bias met at every corner (README) |
| R2 | Nothing holds the ff corners under 5.5 V | The pump bench at ff_hot and ff_cold, 20 us, at least three regulation cycles (reg_cycles_n), greatest vdnw_v and greatest pump node (vdnw_max_v, row pump_node_max); design run with the regulation tied off | Unregulated, ff_cold creeps to 5.69 V. With the ratiometric comparator (stop 2.4 x VDD, restart 2.3 x VDD) the DNW stays 4.50-5.05 V at ff from 2 us, with 10-11 regulation cycles; the greatest pump node is 5.32 V (stage-2 gate doublers), under 5.5 V |
| R3 | Tx allowed with the wells unbiased | The controller's bench and the mode bench: the top from EN rising with a discharged pump, TX high, then EN low and the clock stopped with TX high, the PA at 18 dBm around each change | The controller: tx1 = state & dnw_ok through a gate, READY = tx & tx_m & dnw_ok & settled; its bench checks that tx1 never stays high 2 ns past dnw_ok's fall (0 misses, RTL and gates); the planted fault without the dnw_ok term gives 38 misses. The mode bench (whole top, controller in transistors, from a discharged pump; the PA obeys READY): EN to READY 631-1151 ns over the corners (row mode_en_ready, 2000 ns); with EN low M1's gate drive under VDD/2 0.60-1.10 ns after dnw_ok falls, with the clock stopped (a leaky well) 0.60-1.10 ns (row mode_interlock, 50 ns); the wells' least reverse bias through every change 2.02 V (ss_cold) (row mode_well_reverse, 1 V). The PA never drives with the wells unbiased, so the well diodes' missing series resistance (design notes, open points) is never exercised |
| R5 | Gate oxide overstress at 18 dBm | tx_comp prints M1's and M2's greatest Vgs, Vgd and Vgb, the other terminal pairs, the S/D-body forward bias, the wells' reverse bias and the greatest pump node at every corner, as the project's own rows; omega Rg Cg from the node admittances (design notes) | omega Rg Cg >= 66 (M1 off; Rg with Rgd, 18 kOhm). With the gate at VDD, M1's Vgb read up to 2.01 V at tt and the gate alone would put 1.98 V on the oxide at ff: the gate-on level is now 0.9 x VDD (design notes, failure 15). Sign-off run: every device-voltage row met at every corner; the greatest 1.8 V device voltage is M1's Vgd, 1.90 V at ff_hot; S/D-body forward bias at most 0.30 V (ss_hot); wells at least 2.42 V reverse biased; pump nodes at most 4.99 V in the transient |
| R7 | ctrl did not fit drv and top | The benches instantiate the top by its final pins | tektrs_top has `p1 p2 p3 tx en clk rst_n t0 t1 t2 ready vdd vddd vss` (rst_n from the second review, case 5); drv takes tx1 and tx2; tx_comp and pump instantiate the top by these pins and feed vddd apart from vdd |
| R9 | Ports must sit at 0 V DC | tx_sp prints the operating point of both modes: vp1, vp2, vp3 and M1's Vgs in Tx and in Rx | Sign-off run: P1, P2 and P3 at 0 V in both modes at every corner (printed to 1 uV); M1's Vgs 0.9 x VDD in Tx (1.62 V at tt, 1.46 V at ss, 1.79 V at ff) and 0 V in Rx (64 uV at ff_hot, leakage at 85 C). The interface rules state the rule (AC-coupled PA and LNA) |
| R10 | Tx loss budget did not add up | ronw, the one-transistor run, prints Ron x W at every corner (rows m1_ron, m2_ron); tx_sp at ss_hot | Ron x W at the gate-on level 1238 ohm um at ss_hot (the plan's 0.9 kOhm um was 20% low): M1 320 um (3.87 ohm), M2 520 um (2.38 ohm). C2 centred between its Tx and Rx values (1.21 and 1.15 pF of MIM: 1.18 pF). Tx loss at ss_hot 0.99 dB (`signoff sim ... tx_sp --corner ss_hot`), inside 1.5 dB |
| R11 | Rx loss of L1 and the trim span | rx_trim prints S33 at 2.45 GHz for all eight codes at every corner | Sign-off run: the least S33 falls inside the range at every corner, code 4 at the 200 ohm substrate estimate (S33 at codes 3 and 5 at least 2.2 dB worse; at ss_hot and ff_cold -36.0/-39.8/-29.1 and -30.7/-34.4/-32.2 dB at codes 3/4/5), and the Rx loss after trim is at most 1.13 dB (ss_hot); at tt S33 by code 0..7: -21.2 -23.8 -27.6 -34.0 -43.5 -31.8 -26.6 -23.4 dB. Trim units 5.8% of the pi's 1.3 pF, switched-cap Q 31 at ss_hot (design run) |
| R12 | tx_comp would spend the pump's settling at the RF time step | The time points of tx_comp's large-level run against a version that starts the pump from EN and runs to 2.15 us at the same step, at ss_cold, with comp_db of both | 37,554 against 538,157 time points a level, comp_db 0.0293 against 0.0294 dB: the bench keeps the .ic start (R12 record below) |
| R4 | Rx to Tx: M1 conducts before M2 protects the LNA | The controller's bench: tx1 rises only after tx2 has been high 3 tau2 and tx2 falls only after tx1 has been low 3 tau2 (tau2 15.1 ns at ss_hot), through 400 random TX toggles (0 misses). The mode bench, Rx to Tx with the PA live at the Rx-mode limit: the greatest |V(P3)| from TX rising to READY over steady Rx's (row mode_p3_rxtx, 1.1) | tx2 rises with TX, tx1 80-120 ns later. |V(P3)| through the change over steady Rx: 1.012-1.087 over the corners: M2 shorts P3 before M1 conducts. At 18 dBm the PA may not drive before READY, so the change sees the Rx-mode level at most |
| R6 | PA live while TX is low | rx_pa: TX low, the PA's available power swept from -20 to 18 dBm; prints the power up to which M1's terminal pairs stay within 1.95 V (prx_dev_dbm) and its source and drain to body within 0.3 V forward (prx_fwd_dbm); row rx_mode_limit against the datasheet's -5 dBm. The mode bench runs its Rx state and the Rx-to-Tx change with the PA at that level | Limit -1.90 to -2.15 dBm over the corners (the P2-side junction forward-biases through Cbb to the P1 side; the terminal pairs only at 11.7-18 dBm): the datasheet states -5 dBm, 3 dB under it. In the mode bench's Rx window M1's terminal pairs reach 0.34 V and the junctions' forward bias 0.217-0.231 V (row 0.3 V) |
| R8 | Well capacitance counted twice after drawing | The track bench (body tracking, ac at 2.45 GHz in Tx) and tx_comp at tt, on the schematic core with the kit's well diodes in full (`--schematic --at wellcj=1`) and on the drawn core's extraction with their DC-only copies (the sign-off), and on the extraction with the full diodes (counted twice) | tektrs_rf's wellcj selects the DC-only copies (cj = cjsw = 0) for the extraction, which holds the wells' linear capacitance. Body tracking 0.990 schematic, 0.965 extraction, 0.941 counted twice (DNW tracking 0.564, 0.517, 0.538). tx_comp at tt, schematic against extraction: compression 0.0201 against 0.0205 dB, S/D-body forward bias 0.181 against 0.255 V, M1's Vgb 1.641 against 1.700 V, small-signal gain -1.085 against -1.096 dB. The extraction's wiring (p1-p2 60 fF, bw1-p1 20 fF) costs the p-well more tracking than counting the wells once gives back; the design notes, The drawn core |

## Review of the first cut

The findings F1 to F7 of the design review of the first cut (the design review, section
"Review of the first cut"): the test or run that answers each and its result. The
figures are those of the sign-off run on the extracted core (`signoff run
signoff/tektrs.toml`, the README's table) unless a design run is named.

| # | Finding | Test or run | Result |
|---|---|---|---|
| F1 | dnw_ok's fall sat 20 mV above the 3.3 V floor at ss | pump_thr: the pump alone, EN high, the clock held, VDNW ramped slowly up and down; prints the stop, restart, dnw_ok-rise and dnw_ok-fall thresholds; rows dnw_ok_fall (every corner) and dnw_ok_fall_mismatch (30 fixed-seed samples at ss_cold and tt) | The fall reads 3.351-3.377 V over the five corners (least at ss_cold) and 3.331 V at the least in 30 samples at ss_cold (3.331-3.398 V over the 60 samples at ss_cold and tt): rows dnw_ok_fall and dnw_ok_fall_mismatch met. Fixed at the cause in round 2 of the pump (a bandgap window, design notes, failure 17); stop 4.07-4.09 V, restart 3.90-3.94 V, rise 3.36-3.39 V (pump_thr) |
| F2 | The pump's bursts overshoot | The pump bench prints each burst's overshoot and the ripple; pump_mc (the pump alone with stand-in wells, three regulation cycles) for 30 samples at ff_cold and ss_cold, rows pump_node_max_mismatch and dnw_bias_mismatch | Round 2 regulates n2 and holds VDNW by a linear stage, so the bursts stay on n2: VDNW's ripple 0.023-0.104 V from the first stop (ripple_v); the pump bench's overshoot_v reads 0.29-0.69 V over the corners (VDNW's peak past the instant its stop tap passes, the start from a discharged pump included). Greatest pump node 5.00 V at ff_hot (row pump_node_max, 5.5 V); in 30 samples at ff_cold and ss_cold 4.98 V at the most and the bias 3.383-3.457 V (rows pump_node_max_mismatch, dnw_bias_mismatch met) |
| F3 | The trim units shared one mismatch draw | Each of the seven unit MIMs its own instance with its own switch; rx_trim_mc (the trim procedure at the substrate's estimate) in 30 samples at tt, rows rx_il_mismatch and rx_s33_mismatch | Seven unit MIMs, each with its switch (tektrs_trim). rx_trim_mc in 30 samples at tt: Rx loss 1.327 dB at the most (row 2 dB), S33 -29.10 dB at the worst (row -9 dB): both met; the trim picks code 3 at every corner on the extraction |
| F4 | The wells were judged only at the bottom of the bias window | tx_comp's large level at both ends of the window that the pump holds (the floor, 3.3 V, and the top, tx_comp's vdnw_top); rows pw_dnw_max, dnw_sub_max and dnw_rect at each end | At the floor start (3.3 V) and the top start (3.5 V, over the 3.41-3.43 V that the pump holds; rows dnw_window and dnw_window_mismatch hold it under 3.5 V): p-well to DNW at most 4.64 and 4.75 V, DNW to substrate 4.43 and 4.54 V (ss_hot; row 5.0 V), each DNW's mean within 5 mV of VDNW: all met at every corner. The ratiometric window of round 1 missed them by up to 0.76 V at ff_hot (attempt 1; design notes, failure 19) |
| F5 | Device rows sat outside the kit's documented ranges | Rows at the documented ranges (1.8 V MOS 1.95 V, forward body bias 0.3 V, MIM 5.0 V, res_high_po 5.0 V and its current density), in tx_comp and the pump bench at every corner | Met at every corner: 1.8 V MOS terminal pairs at most 1.942 V (M1's gate-drain, ff_hot; row 1.95 V), S/D-body forward bias 0.261 V (ff_hot; 0.3 V), MIMs of the RF path 2.70 V and of the pump 3.88 V (5.0 V), res_high_po 4.53 V in the core and 3.85 V in the pump (5.0 V), its current 121 uA/um (500 uA/um; the kit's preferred 100 uA/um is a stretch row, missed at ff_cold), 5 V devices of the pump 3.66 V (5.5 V). The pump's output capacitor (1.5 pF) and window, M1's body tracking (Cbb, 0.3 pF) and the resistors' 1.41 um width were changed for them |
| F6 | Route resistance was missing | Routes outside the core as R and C in tektrs_rf, kept after drawing; the drawn core's bus resistance estimated from its widths and lengths as explicit resistors (the design notes give the squares); tx_sp and rx_trim with them at every corner | tektrs_rf holds the routes and the core's buses as resistors with their squares (design notes, Buses and routes as resistors); with them Tx loss 0.99-1.30 dB and Rx loss after trim 1.19-1.52 dB over the corners (rows 1.5 and 2 dB, met). The routes and buses cost 0.27 dB of Tx loss at tt (design run) |
| F7 | The pump's transfer PMOS junctions forward-biased at restarts | The pump bench prints each transfer PMOS's greatest junction forward bias (row pump_pmos_fwd, 0.3 V) | pfwd_v 0.086-0.131 V from READY on over the five corners (row pump_pmos_fwd, 0.3 V, met); from EN to READY, with the wells still at 0 V, 0.97-1.19 V (pfwd_start_v, printed, not a row: the start from a discharged pump). Fix: the PMOS n-wells on a rectified stage input + VDD (design notes, failure 18) |

## Review of the signed-off design

The findings S1 to S7 of the design review, section "Review of the signed-off design":
the test or run that answers each and its result.

| # | Finding | Test or run | Result |
|---|---|---|---|
| S1 | Losing EN or the wells' bias in Tx opened M1 at once under a live PA | The mode bench (`signoff sim signoff/tektrs.toml mode --corner <each> --samples 0`; the whole top, the controller in transistors, from a discharged pump): its PA drives 18 dBm from before each cause until 120 ns (the PA-off time) after READY's fall, then stops; the exits TX falling and EN falling (each 2 ns before a clock edge) and the clock stopped in Tx at the regulator's restart (n2 at its lowest), the clock then stopped to the end. Rows mode_hold (READY's fall to M1's gate under VDD/2, the least of the three exits, 120 ns), mode_interlock (the clock's last edge to the same, 500 ns), mode_vdnw_hold (the deep n-wells' least bias from READY's fall to M1 off, EN-low and clock-stop exits, 3.3 V), mode_pa_off (the PA's envelope 130-250 ns after each fall of READY, 0.05 V), and M1's and M2's device rows, S/D-to-body and the wells' reverse bias over windows that cover each hold | Met at the five corners (design runs of the final bench): hold 121.3-121.8 ns at the least (tt to ss_hot); with the clock stopped dnw_ok falls 48.9-96.3 ns after its last edge and M1's gate 187-369 ns after it; the wells' least bias through the holds 3.371 V (ss_cold); in the EN-low and clock-stop windows M1 1.920 V and M2 1.830 V at the most (ff_hot; 1.95 V), S/D-to-body 0.223 V (ff_hot; 0.3 V), the wells' reverse bias 2.349 V at the least (ss_cold; 1 V); the PA is off (0 V) from 130 ns after each fall of READY. A design run of the exit's phase (the controller, drv and rf, TX falling 0.7-3 ns before an edge) reads the least hold 120.8 ns (ff_cold; 120.9 ns at ff_hot, 121.4 ns at tt): READY falls before the edge that catches the exit, so the hold is 120 ns plus the clock-to-gate delay. The sign-off run of 2026-12-24 (`signoff run signoff/tektrs.toml`, SIGNOFF FAIL before the three rows below went on the pending list): hold 121.3-121.8 ns at the least over the five corners (row 120 ns), the clock's last edge to M1 off 196-415 ns (row 500 ns), the wells' least bias through the holds 3.316 V at ss_cold (row 3.3 V), M1 1.920 V and M2 1.830 V at the most (ff_hot), S/D-to-body 0.278 V (ff_cold); at ss_cold the operating point left READY at mid-rail at t = 0 and the bench's PA fired before EN into wells at 0 V (the wells' reverse bias -0.07 V in the start window); the bench now heeds READY only from EN, and its design run at ss_cold meets every row (the wells' reverse bias 2.170 V, EN to READY 1591 ns; design notes, failure 66). The sign-off run inside `.ci/run` of 2026-12-25, the fixed bench at all five corners: every mode row met, the wells' reverse bias 2.170 V at the least (ss_cold) |
| S2 | No headroom over 18 dBm into 50 ohm | Not yet answered: the next piece of work (the power headroom: the gate-on level from the reference, p_max_dbm from tx_comp at both ends of the DNW window) | Open; the rows stand as signed off at 18 dBm into 50 ohm (tx_comp) |
| S3 | READY might never rise in a mismatch sample: VDNW sat 15-46 mV over dnw_ok's rise over the corners, the hysteresis was 1 mV of taps and the rest comparator delay | pump_rdy: the pump alone, in each sample from EN with a discharged pump (dnw_ok rising, VDNW settled), then VDNW forced through a slow ramp down and up (5.6 mV/us) for the fall and rise thresholds; rows ready_rise_mismatch, dnw_ok_margin_mismatch, dnw_ok_fall_rdy_mismatch and dnw_ok_hyst_mismatch in 30 fixed-seed samples at tt, ss_cold and ff_hot; pump_thr's rows kept | dnw_ok rose in all 90 samples. VDNW settled less the rise: 32.5, 40.0 and 27.6 mV at the least (tt, ss_cold, ff_hot; row 20 mV); the fall 3.338, 3.316 and 3.328 V at the least (row 3.3 V); the hysteresis 35.2, 33.8 and 35.7 mV at the least (row 20 mV), of which about 23 mV from the taps at DC, the rest the comparator on the ramp. VDNW at most 3.468 V in 30 samples at ff_cold (pump_mc; row dnw_window_mismatch, 3.5 V). Fix: 6 um of poly between dnw_ok's taps, VDNW's set point 12 mV higher, a comparator with a matched second stage; the set point's spread is the linear stage's offset (design notes, failures 31-35). The sign-off run of 2026-12-24 (`signoff run signoff/tektrs.toml`, SIGNOFF FAIL before the three rows below went on the pending list): READY rose in all 90 samples; VDNW less the rise 20.5 mV at the least (ff_hot sample 19; row 20 mV); the hysteresis 33.2 mV at the least; the fall 3.297 V at ff_hot sample 29, 2 of 90 samples under 3.3 V (row dnw_ok_fall_rdy_mismatch, pending), and VDNW over 3.5 V in 4 of 120 samples of pump_mc at ss_cold (3.529 V; row dnw_window_mismatch, pending): the off mode's faster bandgap amplifier and the start from EN, merged after part thr's runs, took the window's edges back |
| S4 | The pump's PMOS junctions forward-biased 0.97-1.19 V at every start | The pump bench judges the forward bias of the transfer switches, start-up diodes, gate doublers and linear stage (each p+ node to its n-well), and of stage 2's p-well to its deep n-well, from EN (the start from a discharged pump included; row pump_pmos_fwd, 0.3 V); pump_off the same junctions on the pump alone through a start, the off mode and a restart after 4 us of off mode (rows pump_off_start_fwd, pump_off_fwd, pump_restart_fwd); the planted fault pump_rect_partner_gate (the rectifiers' gates back on the partner nodes) reads 0.491 V there at tt. The wells' rectifiers' bootstrapped gates (ga1, gb1, ga2, gb2) are in neither bench's junction list | Native NMOS pre-biases of the wells from vdd, a soft start of the drivers' swing from the first burst of the clock, bootstrapped gates on the wells' rectifiers, stage 1's deep n-well on vdd (design notes, failures 39-60), the clock run from EN (failures 61-62). The sign-off run of 2026-12-24 (`signoff run signoff/tektrs.toml`): pump_pmos_fwd 0.182-0.248 V over the five corners, pump_off_start_fwd the same (met, for the junctions they judge); the restart 0.166-0.240 V but 0.316 V at ss_cold (row pump_restart_fwd, pending; failure 65); EN to both wells at 3.3 V 0.83 us at tt, 1.28 us at ss_cold (pump), over the architecture's 1 us budget at ss. Open, failing (pending): the rectifiers' bootstrapped gates forward-bias to their n-well past 0.3 V at the first clock edge of every start |
| S5 | The pump's wells to the substrate judged at the 5 V MOS range | Rows of each pump well to the substrate at the diodes' 5.0 V: wb1, wb2 (stage 2's PMOS n-well and isolating deep n-well), n2 (the linear stage's n-well), vdd (the rest), at every corner in the pump bench, and wb1, wb2, n2 in pump_mc's 30 samples at ff_cold and ss_cold | wb1 3.12-3.79 V, wb2 4.41-4.89 V (ff_hot), n2 4.34-4.75 V over the corners; in 30 samples at ff_cold wb2 4.892 V and n2 4.767 V at the most (all met, 0.11 V of margin on wb2; pump_mc after the idle bandgap and the shorter soft start). The sign-off run of 2026-12-24 (`signoff run signoff/tektrs.toml`, SIGNOFF FAIL before the three rows below went on the pending list): wb1 3.12-3.79 V, wb2 4.46-4.95 V (ff_hot), n2 4.43-4.75 V; in 30 samples at ff_cold wb2 4.911 V and n2 4.759 V at the most (all met; 45 mV left on wb2 at ff_hot) |
| S6 | No off mode; EN low drew 13-22 uA | pump_off: the pump alone from a discharged start, EN low for 4 us, EN high again; rows: the pump's VDD current 1-4 us after EN falls (1 uA), forward bias in the off mode, dnw_ok and dnw_hold low, dnw_ok back after the restart, VDNW at its rise, the bias after it; the running current at every corner (pump bench, 200 uA). No bench runs the gate drivers with EN low, nor an off mode shorter than 4 us | The clock gated at the input, the comparators, the linear stage, the timers and the soft start off with EN, n2's divider cut, the bandgap idling at a tenth of its current with its ratio and its reference held, the small gates' PMOS high-threshold (design notes, failures 47-57). The sign-off run of 2026-12-24 (`signoff run signoff/tektrs.toml`): the pump's VDD current in the off mode 0.47-0.89 uA (row 1 uA, met), none of its judged junctions forward-biased in it (0.031 V at the most), dnw_ok back 0.69-1.21 us after EN at a restart after 4 us of off mode, with VDNW at 3.376 V at the least at its rise; running 43.4-66.5 uA (53.0 uA at tt; the architecture's 30 uA at tt not met). Open, failing (pending): with the gate drivers' leakage VDD's current in the off mode passes 1 uA at ff_hot; after an off mode shorter than 4 us dnw_ok, M1's gate and READY can come with VDNW under 3.3 V |
| S7 | The pump and drivers are not drawn | Not yet answered: the piece of work after the power headroom (both drawn, their extraction in every bench, the controller's GDS through the kit's DRC) | Open; the pump's and drivers' rows are judged on their schematic netlists |
| S3-S6 | Five pump statements claimed wider conditions than their runs | Cases outside the benches: the rectifiers' gates, the drivers' off-mode leakage, a power-up, a short off mode | Narrowed; each case failing, in the pending list |

## R12 record

Runs at ss_cold, the final circuit, both decks run by ngspice 45 the same way (one
thread, outside signoff, so without its start-up file: their figures differ from the
sign-off run's by under 0.001 dB of compression and 0.006 dB of gain):

| Version | Pump | Sine | Run | Time points a level | Wall time, both levels | comp_db | M1 Vgb |
|---|---|---|---|---|---|---|---|
| tx_comp, as benched | DNW nodes at 3.3 V by .ic, pump running | from t = 0 | 150 ns, window 60-150 ns | 37,554 | 44 s | 0.0293 | 1.575 V |
| settled first | discharged (.ic 0 V), EN rising at 20 ns | from 1.9 us | 2.15 us, window 2.06-2.15 us | 538,157 | 545 s | 0.0294 | 1.575 V |

Both at the same step (at most 4 ps). The settled version costs 14.3 times the time
points and 12.4 times the time for the same compression within 0.0001 dB and the same
Vgb within 1 mV; its greatest pump node is higher (4.48 V against 4.19 V) because it
includes the start-up, which the pump bench judges. A first settled version with the
sine on from t = 0 stopped at 0.22 ns: 18 dBm into wells at 0 V forward-biases their
junctions (the design review's R3 case; design notes, open points).
