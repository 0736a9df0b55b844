Standby current through ibias
=============================

With en low the bias cell turns every branch off, and XMUB ties ibias to vdd so that no mirror
gate is left floating. Whatever the system connects to ibias then draws its current from vdd
through the macro. If the system leaves its 100 nA sink on, the macro's vdd current in standby is
about 102 nA instead of about 2 nA.

No change is made to the circuit. The system must turn its sink off while en is low, and the pin
table says so. The standby bench holds en low from the start and averages the vdd current over
0.5 ms to 1.5 ms of a transient, once with the sink off (standby_na) and once with it on, when it
prints the current drawn out of ibias (standby_with_sink_na). The project's own row standby holds
standby_na to 10 nA at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (standby bench, schematic, commit 437957b)
     - tt
     - ss
     - ff
   * - standby_na, sink off
     - 1.806 nA
     - 1.622 nA
     - 2.111 nA
   * - of which into the bench's 1 Gohm at ibias
     - 1.800 nA
     - 1.620 nA
     - 1.980 nA
   * - macro's own draw
     - 5.7 pA
     - 1.9 pA
     - 132 pA
   * - standby_with_sink_na, sink on
     - 101.80 nA
     - 101.62 nA
     - 101.98 nA

Note that almost all of standby_na is the fixture's 1 Gohm shunt on ibias, which sees vdd while
en is low. The macro's own draw is standby_na less that current (pin_off in the bench's log).

The bound of 10 nA lies under a single mirror unit (25 nA), so a bias branch left conducting in
standby fails the row. It still leaves almost five times the present figure for the load on ibias
and for leakage, and it is well under 1 % of the 2.5 uA that the macro draws when enabled.
