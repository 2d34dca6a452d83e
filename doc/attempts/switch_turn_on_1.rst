switch_turn_on, attempt 1: a stronger hold-off NOR
==================================================

Change
  The hold-off NOR's NMOS on its clipped input ld (XMNB of boost_nor) was widened from 0.5 um to 4 um, in the schematic and in the drawn core. ld stops a threshold below vddclk (about 0.55 V at ss_cold), where the 0.5 um NMOS barely outdrove the NOR's PMOS stack, so the hold device XMGH kept the bottom plate grounded for about 7 ns after use rose.

Runs
  A copy of the switch bench's deck at ss_cold that wrote VGS and the network's nodes for a track at 0.725 V input: VGS came within 5 mV of its end-of-track value 8.7 ns after use rose before the change and about 6.6 ns after it. ``signoff sim signoff/cutwell.toml vgs --corner ss_cold,tt,ff_hot`` on the extracted core (commit after the change): turn_on_ns 7.18 ns at ss_cold (11.46 ns before), 7.54 ns at tt, and 1000 at ff_hot, where VGS ends at 0.592 V to 0.618 V and some tracks end below 0.6 V. turn_on_band_ns, the same time without the 0.6 V floor, read 8.08 ns at ff_hot. vgs_spread fell from 38.8 mV to 18.6 mV at ss_cold, its vddclk term from 21.8 mV to 3.1 mV. The switch bench read idle_na 0.771 nA at ff_hot, unchanged.

Outcome
  Taken. The row is still missed at every corner.
