switch_turn_on, attempt 2: a wider use switch
=============================================

Change
  On top of attempt 1, with the NOR's NMOS at 4 um, the gate-side use switch XMU was widened from 3 um to 3.5 um at 0.5 um length in the schematic and the drawn core, and to 4 um in a copy of the switch bench's deck.

Runs
  The copy of the switch bench's deck at ss_cold of attempt 1: about 6.0 ns with 3.5 um and 5.6 ns with 4 um, against about 6.6 ns. ``signoff sim signoff/cutwell.toml switch --corner tt,ss_cold,ff_hot``: idle_na 0.883 nA at ff_hot with 3.5 um, against 0.771 nA. Scaled by width, a 4 um switch would leak about 1.03 nA against the 1 nA row of the idle use switch (the switch bench was not run on it). stress_v read 1.262 V at tt, 1.301 V at ss_cold and 1.362 V at ff_hot. The vgs bench on the extracted core read turn-on times from 5.31 ns upward at ff_hot, with some tracks below the 0.6 V floor.

Outcome
  Not taken. A 3.5 um switch gains about 0.6 ns at ss_cold for 15 % more idle leakage, and no width within the idle-current row brings the turn-on to 5 ns.
