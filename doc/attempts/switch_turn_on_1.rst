switch_turn_on, attempt 1: a stronger hold-off NOR
==================================================

Change
  The hold-off NOR's NMOS on its clipped input ld (XMNB of boost_nor) was widened from 0.5 um to 2 um, in the schematic and in the drawn core. ld stops a threshold below vddclk (about 0.55 V at ss_cold), where the 0.5 um NMOS barely outdrove the NOR's PMOS stack, so the hold device XMGH kept the bottom plate grounded for about 7 ns after use rose.

Runs
  A copy of the switch bench's deck at ss_cold that wrote VGS and the network's nodes for a track at 0.725 V input: VGS came within 5 mV of its end-of-track value 8.7 ns after use rose before the change and 6.6 ns after it (6.5 ns with a 4 um NMOS). ``signoff sim signoff/cutwell.toml vgs --corner ss_cold,tt,ff_hot`` on the extracted core: turn_on_ns 7.50 ns at ss_cold (11.46 ns before), 7.54 ns at tt (7.29 ns before), and 1000 at ff_hot, where VGS ends at 0.59 V to 0.62 V and some tracks end below 0.6 V. turn_on_band_ns, the same time without the 0.6 V floor, read 8.06 ns at ff_hot (7.89 ns before). vgs_spread read 18.4 mV, 21.3 mV and 25.3 mV at ss_cold, tt and ff_hot, against 38.8 mV, 20.7 mV and 23.5 mV before. ``signoff sim signoff/cutwell.toml switch --corner tt,ss_cold,ff_hot`` read idle_na 0.771 nA at ff_hot, unchanged, and stress_v 1.255 V, 1.297 V and 1.359 V.

Outcome
  Taken, for the turn-on and the VGS spread at ss_cold. The row is still missed at every corner.
