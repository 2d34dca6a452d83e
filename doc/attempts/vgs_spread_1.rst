vgs_spread at ff_hot, attempt 1: a wider boost capacitor
========================================================

Change
  The boost capacitor C_X of every network was widened from 36.5 um to 38.1 um at the same 36.5 um height (2.00 pF to 2.09 pF at typical), in the schematic and in the drawn core. Its plate now runs to 0.2 um inside the switch half's edge and to 1 um from the top plate tap, the most that the network's floor plan allows. The conventional switch keeps its 2 pF.

  The input term of the spread is charge sharing. In a use phase the boosted node (the top plate, the gate, the local node l and the wells that follow them) rises from VB and from 0 V to the input plus VGS, while the bottom plate follows the input. Every capacitance from the boosted node to a net that does not follow the input therefore draws a charge that grows with the input, and C_X alone supplies it. A larger C_X gives up less voltage for the same charge.

Runs
  A copy of the vgs deck that also wrote the P half's top and bottom plates, l, p and the hold-side plate (``make vgs-nodes CORNER=ff_hot``, which runs ``signoff sim config/vgs_nodes.toml vgs_nodes --corner ff_hot -j 1`` on the extracted core and then scripts/vgs_nodes.py) read spread_mv 25.32 mV and input_term_mv 23.03 mV, as the vgs bench does. Before each use C_X held 0.694 V to 0.695 V at every input, the bottom plate sat within 0.12 mV of the input at mid-track and the top plate within 0.8 mV of the gate, and VGS moved by less than 0.2 mV between 10 ns after use rose and mid-track. The refresh, the bottom-plate switch, the use switch and leakage therefore play no part. C_X gave up a voltage that grew with the input:

  .. list-table::
     :header-rows: 1

     * - input
       - voltage given up by C_X
     * - 0.275 V
       - 76 mV to 78 mV
     * - 0.5 V
       - 86 mV to 89 mV
     * - 0.725 V
       - 99 mV to 101 mV

  That is 0.050 V per volt of input, about 90 fF to fixed nets against C_X of 1.8 pF at bcs. The slope rises from 43 mV/V below mid-scale to 57 mV/V above it. Of the 90 fF, the overlap and fringe of Ms to its input side are 24 fF (an AC deck of Ms alone at ff_hot, gate at 0 V, both sides at 0.5 V), because the input side stays at the input level while the gate rises, and the extracted wiring from the boosted node to fixed nets is 37 fF, 20 fF of it to vss. The rest, about 30 fF in the junctions and overlaps of the other devices on the boosted node, was not split further. ff_hot reads the largest term because its MIM capacitance is 0.9 times typical.

  With the change, ``signoff sim signoff/cutwell.toml vgs --corner ff_hot,tt,ss_cold -j 2`` on the extracted core read:

  .. list-table::
     :header-rows: 1

     * - figure
       - tt
       - ss_cold
       - ff_hot
     * - spread_mv
       - 20.54 (21.34)
       - 17.65 (18.39)
       - 24.38 (25.32)
     * - input_term_mv
       - 17.41 (18.12)
       - 15.56 (16.21)
       - 22.10 (23.03)
     * - turn_on_ns
       - 7.52 (7.54)
       - 7.49 (7.52)
       - 1000 (1000)
     * - turn_on_band_ns
       - 7.52 (7.54)
       - 7.49 (7.52)
       - 8.01 (8.09)

  The figures in parentheses are from the unchanged core, at tt and ss_cold from ``signoff sim signoff/cutwell.toml vgs --corner tt,ss_cold -j 2`` and at ff_hot from the vgs_nodes run above, whose deck differs from the vgs deck only in what it writes. ``signoff sim signoff/cutwell.toml switch --corner tt,ss_cold,ff_hot`` read idle_na 0.0106 nA, 0.00001 nA and 0.771 nA, unchanged, and stress_v 1.2546 V at tt (unchanged), 1.2979 V at ss_cold (1.2968 V before) and 1.3592 V at ff_hot (1.3593 V before). Copies of the ss_cold switch deck before and after the change that printed every pair showed that stress_v there is set by network A's top plate against its local node l, a pair that grows with the boosted level and so with VGS. The drawn core passed ``signoff run signoff/th_core.toml --only drc,lvs``, ``make lub`` and ``make antenna``, and keeps its 198.0 um by 104.4 um.

Outcome
  Taken. The spread at ff_hot is 24.38 mV against the 25 mV aim, and it fell at tt and ss_cold too. stress_v at ss_cold rose by 1.1 mV and stays 22 mV inside its 1.32 V row. Any change that lowers the input term without lowering VGS at the bottom of the input range raises VGS at its top, and that pair with it.
