switch_stress at ff_hot, attempt 3: weaker local-node pull-down and a smaller ground switch
==========================================================================================

Change
  The local node's pull-down was weakened from 2 um to 0.8 um, so that the top plate's own PMOS holds l higher while the bottom plate still carries the input, and the bottom-plate ground switch XMG was cut from 10 um to 4 um to slow the plate's fall.

Run
  The switch bench (``signoff sim signoff/cutwell.toml switch``) at tt, ss_cold and ff_hot on the changed schematic.

Result
  stress_v read 1.259 V at tt, 1.275 V at ss_cold and 1.355 V at ff_hot. At ff_hot the largest pairs were the switch gate, l and the hold-off NOR's output against the 1.32 V clock supply, each undershooting vss by 30 mV to 50 mV as the phases switch.

Outcome
  Not taken. It moved ff_hot by 3 mV. At ff_hot vddclk is itself 1.32 V, so any node that rings below vss against a device gated from vddclk exceeds the bound, and every ordering of the end of track tried left such a dip.
