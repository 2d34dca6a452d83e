circuit_stress at ff_hot, attempt 1: a dummy on the pull-down and a stronger local-node pull-down
================================================================================================

Change
  A half-width NMOS dummy on the pull-down's inner node dn, gated by the inverse of pd, took up XMD2's turn-off charge, and XMLD1 and XMLD2 were doubled to 4 um to hold the local boosted node l down.

Run
  The switch bench at ff_hot, and a copy of the stress deck at ff_hot with the changed schematic.

Result
  In the switch bench the gate's dip fell from -40 mV to -6 mV and l's from -34 mV to -24 mV. The stress deck read 1.387 V, now set by the hold-off NOR's output against vddclk, against 1.404 V before.

Outcome
  Not taken. It missed the row and would have had to be drawn again.
