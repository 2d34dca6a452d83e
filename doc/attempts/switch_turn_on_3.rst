switch_turn_on, attempt 3: a stacked short-channel use switch
=============================================================

Change
  On top of attempt 1, with the NOR's NMOS at 4 um, the use switch XMU was replaced by two 6 um by 0.13 um PMOS in series (two fingers each), with XMPS, XMPC and XMPH at 2 um, XMGH at 2 um and a keeper on ld, so that the switch is strong in use and the stack cuts its leakage when idle. A further copy of the deck released the bottom plate earlier by a weak NOR pull-up (0.3 um by 2 um on ld).

Runs
  The copy of the switch bench's deck at ss_cold of attempt 1: 4.45 ns and 4.80 ns for the two networks' tracks with the stack, 5.12 ns and 5.41 ns with the early release. ``signoff sim signoff/cutwell.toml switch --corner tt,ss_cold,ff_hot`` with the stack: idle_na 4.15 nA at tt and 9.86 nA at ff_hot, and stress_v 1.374 V at ff_hot. With the early release the bottom plate dipped to -0.24 V at the start of use. A stack of 10 um by 0.25 um devices left network A's VGS at 0.35 V at the end of its track, for a reason that was not looked into.

Outcome
  Not taken. The stack leaks ten times the idle-current row at ff_hot, and the early release puts the plate 0.24 V below vss.
