circuit_stress at ff_hot, attempt 3: slower gnd and pd edges in the clock generator
===================================================================================

Change
  The drawn core was left alone, and the last stage of the gnd_a and gnd_b drivers got a 0.5 um PMOS in place of 8 um with two fingers, so that XMG turns on gradually. pd's stage before last got a 0.3 um PMOS in place of 2 um and its last stage a 0.5 um NMOS in place of 4 um, so that XMD2 turns off more slowly.

Run
  ``signoff sim signoff/cutwell.toml stress --corner ff_hot`` on the changed clock generator, with copies of the deck that wrote every pair's voltage.

Result
  stress_v read 1.371 V against 1.404 V before. The dips of l (-85 mV to -28 mV) and of the NOR's output (-70 mV to -35 mV) shrank, but the switch gate still fell to -51 mV while it floats between the fall of pd and the rise of use, from XMD2's turn-off, the next network's XMG and the fall of p through XMU and XMPA.

Outcome
  Not taken. It missed the row at ff_hot, where vddclk is itself 1.32 V, and the dips that remain come from devices of the drawn core.
