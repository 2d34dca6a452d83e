switch_stress at ff_hot, attempt 2: two-step pull-down of the local node
========================================================================

Change
  The local boosted node l was taken down in two steps: first through a PMOS gated by the bottom plate, which stops a threshold above the plate, and to vss only once gnd rises.

Run
  The switch bench (``signoff sim signoff/cutwell.toml switch``) at tt, ss_cold and ff_hot on the changed schematic.

Result
  stress_v read 1.267 V at tt, 1.285 V at ss_cold and 1.382 V at ff_hot. At ff_hot the new cascode node and l undershot vss by about 60 mV as gnd fell, against the 1.32 V clock supply. The later release of the bottom plate also cost 30 mV to 50 mV of VGS at 0.725 V input at ss_cold (vgs_spread_mv of the switch bench 65 mV).

Outcome
  Not taken. ff_hot rose by 24 mV and the VGS spread grew.
