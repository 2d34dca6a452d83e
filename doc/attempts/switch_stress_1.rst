switch_stress at ff_hot, attempt 1: local node returned to the bottom plate
===========================================================================

Change
  The pull-down of the local boosted node l was returned to the bottom plate b instead of vss, so that l never falls more than VB below the top plate at the end of track.

Run
  The switch bench (``signoff sim signoff/cutwell.toml switch``) at tt and ff_hot on the changed schematic.

Result
  stress_v read 1.436 V at tt and 1.498 V at ff_hot, against 1.249 V and 1.358 V before. The hold-off NOR, which reads the clipped local node, saw a level halfway between its rails, and its output swung below vss.

Outcome
  Not taken. The row was missed by more than before at both corners.
