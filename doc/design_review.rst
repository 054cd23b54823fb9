Second review of the plan: cases
================================

Cases from the second review of the architecture plan, read against the specification
and the plan. Each line says whether the case held for the plan, what the project did
about it and where the test lives. The first review's findings and their runs are in the
project's review table (tektrs review table, in this folder).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - Case
     - What the case says, in short
     - Held for the plan?
     - Status in the project
   * - 1
     - On a Tx-to-Rx change M1 opens while the PA may still drive P1: nothing gives the PA
       time to stop, so M1 sees far more than 1.98 V across it and power leaks to the LNA.
     - Yes: the plan's READY falls no earlier than tx1 and states no PA-off time.
     - Built and met. READY = tx & tx_m & dnw_ok & settled falls through gates when TX
       falls (1.2-1.8 ns over the corners in the mode bench, row mode_ready_fall, 5 ns);
       the controller holds tx1 and tx2 for HOLD_CYC after its synchroniser sees TX low,
       so M1 opens 120-160 ns after TX (the PA-off time, 120 ns, in the datasheet and the
       interface rules). The controller's bench checks it on every exit (RTL and gates:
       0 misses); the mode bench's PA obeys READY and its envelope reads 0 V from 20 ns
       after each fall of READY (row mode_pa_off), while M1's terminal pairs through
       the Tx-to-Rx change stay at or under the steady 18 dBm figure (row mode_m1_dev).
   * - 2
     - READY can rise as soon as dnw_ok rises, while M1's gate has only begun to charge.
     - Yes: "Tx settled and dnw_ok" is true at once when dnw_ok comes late.
     - Built and met. The Tx-settled timer clears asynchronously while dnw_ok is low
       (its synchroniser falls with dnw_ok and rises on the second edge after it), and
       counts edges in ON1 only, so READY rises a cycle after M1's real turn-on: 80-120 ns
       after dnw_ok in a start-up. The controller's bench checks that READY never rises
       before tx1 and dnw_ok have been high 3 tau1 and both gates are within 5% of on
       (0 misses, RTL and gates); the mode bench reads EN to READY 631-1151 ns over the
       corners and S21 settled within 0.1 dB 99-111 ns after TX, before READY at
       130.5-131.1 ns.
   * - 3
     - No bench has substrate resistance: every well and wiring capacitance ends on the
       ideal ground, so substrate loss never shows in the Tx loss row.
     - Yes: the plan's core had no substrate port.
     - Fixed. The core has a substrate port (sub): the poly resistors' third terminal,
       the well junction diodes of the DNWs and the estimated wire loads end on it, and
       tektrs_rf joins it to vss through rsub. tx_sp and rx_trim sweep rsub over 20, 65,
       200, 650, 2000 and 6500 ohm and judge each row at its worst value; tx_comp and
       pump run at the 200 ohm estimate (the pump's figures move by under 3 mV over the
       range). The case stands as the project's row tx_il_substrate: the Tx loss that
       the substrate adds (tx_sp's il_sub_db, the worst over rsub and codes less the loss
       with sub on vss), at most 0.15 dB, the architecture's budget for off branches,
       bias networks and substrate together. Sign-off run: 0.014-0.015 dB at every
       corner, largest near rsub = 65 ohm; the substrate is held near ground by the
       grounded n+ diffusions in it (the trim switches' sources), so little of the
       wire and well current is lost in rsub. The drawn core (second issue) keeps the
       port and is judged over the same range.
   * - 4
     - A signed model error passes however optimistic the model is.
     - Yes: the plan did not define the figure as an absolute difference.
     - Built and met. The model bench's il_err_db is the greatest absolute difference of
       the model's and the transistors' Tx loss at 2.45 GHz over the substrate
       resistances and trim codes; it reads 0.004-0.011 dB over the corners (row
       model_il, 0.2 dB). The planted fault in M1's driver, which the model does not
       follow, gives 9.97 dB at tt, whatever the sign.
   * - 5
     - The controller needs a reset that the top level did not have; tying it high or to
       EN both go wrong.
     - Yes: the plan's top had no reset pin.
     - Built and met. The top has ``rst_n``, apart from ``en``; the controller clears
       every flop through a reset synchroniser (asserted at once, released on the second
       edge), and tx2's gate path carries the released reset, so tx1, tx2, pump_en and
       READY are low in reset with or without a clock. The reset test powers the
       controller up twice with every flop unknown (clock running; clock stopped) and
       samples every output each ns: 0 unknown or high outputs in 11,690 samples, RTL
       and gates (rows ctrl_reset and ctrl_reset_gates).
