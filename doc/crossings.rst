Crossing runs
=============

The specification's corners move process, supply, temperature and passives together. The crossing corners pull them apart, so that slow transistors meet a high supply, fast transistors meet a low supply and hot silicon, and the passives' corner runs against the transistors'. Both supplies (vdd and vddclk) take the value in the table.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - supplies
     - temperature
     - passives
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

Running them
------------

CI does not run the crossings. You run them with ``make crossings``, which draws the core (``make layout``) and then runs two commands:

.. code-block:: none

   signoff sim config/crossings.toml sfdr clocks switch stability --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/crossings
   signoff sim config/th_core_crossings.toml core --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/crossings_core

config/crossings.toml includes signoff/cutwell.toml whole and adds the four corners, so its blocks, benches and rows always follow that file. The sfdr bench places th_core and simulates its Magic extraction (capacitance only), with the VB generator and the clock generator as schematics. The clocks, switch and stability benches are the shortest benches of their blocks and run on schematics. The sampling network has no bench of its own and is run as the load of the clock generator. config/th_core_crossings.toml is a copy of signoff/th_core.toml with the crossing corners and must follow that file. Its core bench runs on the extracted core. Its row gives a reason for the missing vdd (th_core runs on vddclk alone), which signoff requires of a run over several corners that set vdd.

Two simulations run at a time. The first command took 21 minutes of wall time and 41 CPU minutes, nearly all of it in the sfdr bench (about 10 minutes a corner), and the core bench takes a few minutes more.

Results
-------

Every figure below comes from one run of the two commands above on commit 0bf5a7c, in a working tree that also held the change moving the conventional switch's phase drivers to vddclk and the sfdr bench's floor figure. Neither change touches a figure in this table.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - view
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - sfdr: sfdr_dbc
     - at least 66 dBc
     - extracted core
     - 88.9
     - 86.8
     - 89.6
     - 88.4
   * - sfdr: image_dbc (fs/2 - fin)
     -
     - extracted core
     - -110.6
     - -114.4
     - -105.5
     - -117.6
   * - sfdr: supply_ua
     - at most 250 uA, tt
     - extracted core
     - 109.9
     - 93.2
     - 89.1
     - 118.7
   * - core: gain
     - at least 0.6
     - extracted core
     - 0.651
     - 0.648
     - 0.648
     - 0.652
   * - clocks: nonoverlap_ns
     - at least 0.5 ns
     - schematic
     - 3.59
     - 2.96
     - 5.63
     - 2.41
   * - clocks: p1e lead, ns
     - 0.3 ns to 1 ns
     - schematic
     - 0.53 to 0.58
     - 0.46 to 0.52
     - 0.40 to 0.48
     - 0.69 to 0.73
   * - clocks: ref_margin_ns
     - at least 1 ns
     - schematic
     - 5.51
     - 4.48
     - 8.40
     - 3.72
   * - stability: phase_margin_deg, worst of 0, 10, 40 uA
     - at least 55 deg
     - schematic
     - 71.3
     - 68.6
     - 68.8
     - 71.3
   * - stability: dvb_dvdd_pct, worst of 0, 10, 40 uA
     - at most 2 %
     - schematic
     - 0.32
     - 0.20
     - 0.32
     - 0.20
   * - stability: vb_v, no load
     - at most 0.90 V
     - schematic
     - 0.830
     - 0.692
     - 0.830
     - 0.692
   * - switch: stress_v
     - at most 1.32 V
     - schematic
     - 1.380 (missed)
     - 1.277
     - 1.290
     - 1.360 (missed)
   * - switch: idle_na
     - at most 1 nA
     - schematic
     - 0.00001
     - 0.77
     - 0.00001
     - 0.77

The extracted core holds its SFDR and its gain at every crossing, and the worst spur sits on bin 23 at each of them. The clock generator and the VB generator hold every limit. The switch's stress misses at ss_cold_high and ff_wcs, as it does at ff_hot, and the row stays listed in signoff/pending under switch_stress.

Note that signoff's table labels the sfdr rows "met on the schematic" because the clock and VB generators in that deck are schematics. The deck's cell file holds th_core as extracted by Magic.

The on-resistance match of the conventional switch is a row at tt alone, because the conventional switch is sized against Cutwell's there. ``--corner`` replaces each row's corners, so signoff also prints that row at the crossings, where the ratio spans 0.60 (ss_cold_high) to 1.70 (ff_hot_low). These are not misses of the row. The switch bench holds VB at 0.78 V from a source and has no hold short, so its own VGS spread (33.5 mV at ss_bcs, the largest of the four) is not the vgs row, which is read on the whole circuit.

At ss_cold_high and ss_bcs the operating point of every transient bench (clocks, sfdr, switch and core) converged only through ngspice's transient fallback, after gmin and source stepping failed. At ff_hot_low and ff_wcs it converged directly.
