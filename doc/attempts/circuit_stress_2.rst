circuit_stress at ff_hot, attempt 2: a stronger NOR and a slower bottom-plate fall
=================================================================================

Change
  The first attempt's changes were kept, the hold-off NOR's NMOS were widened from 0.5 um to 2 um, and XMG was cut from 10 um to 4 um to slow the bottom plate's fall.

Run
  The switch bench at ff_hot, and a copy of the stress deck at ff_hot with the changed schematic.

Result
  The switch bench read 1.341 V and the stress deck 1.360 V, now set by the NOR's output overshooting vddclk during start-up and by l against vddclk, still 40 mV below vss at each ground edge.

Outcome
  Not taken. It missed the row and would have had to be drawn again.
