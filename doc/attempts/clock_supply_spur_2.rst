clock_supply_spur, attempt 2: p1e on a filtered local supply
============================================================

Design
  The clock generator of sampling_shift attempt 2, whose p1e stages run on vloc, filtered from vddclk.

Runs
  ``signoff sim signoff/cutwell.toml clock_supply --corner tt,ss_cold,ff_hot -j 3`` on the generator's schematic at commit 0a0f7a3 read spur_dbfs -96.6 dBFS, -81.3 dBFS and -97.0 dBFS at tt, ss_cold and ff_hot. ``make clock-supply`` on the drawn generator's extraction at commit 273e717 (every block drawn and extracted) read -93.1 dBFS, -80.8 dBFS and -95.2 dBFS, with floor_dbfs 18 dB to 20 dB below. The same bench at ss_cold with reltol cut tenfold read -81.0 dBFS.

  The sampling instant now moves by at most 0.8 ps, which gives sidebands near -93 dBFS, so at ss_cold another path sets the spur. There the quiet copy also read -81.7 dBFS on bin 9, which is fs/2 less HD3 and the bin of the ripple itself. To tell which copy was real, the rippled copy and the quiet copy were run in decks of their own at ss_cold with steps of at most 0.2 ns (copies of the run folder's deck, outside the repository): the rippled copy alone read -81.0 dBc on bin 20 and -83.1 dBc on bin 26 (fripple minus and plus fin), and the quiet copy alone -113.1 dBc and -115.4 dBc there and -103.9 dBc on bin 9, so the spur is real and the quiet copy's bin 9 comes from the timesteps that it shares with the rippled copy. The spur at ss_cold grows faster than the ripple (``make supply-ripple``: -80.8, -73.7 and -63.5 dBFS at 50, 100 and 200 mVpp). The path that sets it was not isolated.

Outcome
  Met at every corner, by 8.8 dB at ss_cold. Taken.
