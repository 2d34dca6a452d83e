Start-up sequencer
==================

cutwell_seq (rtl/cutwell_seq.sv) starts Cutwell. When en is asserted, it raises vb_en and run together, so that the VB generator starts with the refresh load of both networks already on VB, as in the start-up measurement. It raises ready 48 clock cycles later (2.4 us at 20 MHz), which is longer than the 2 us start-up limit. When en falls, all three outputs fall at the same clock edge. vb_en and run are driven by one register, so neither can rise or fall without the other.

Ports
-----

======== ========= ==========================================================
Port     Direction Function
======== ========= ==========================================================
clk      input     the 20 MHz sampling clock, the same that drives Cutwell's clk
reset_n  input     asynchronous reset, active low; clears every register
en       input     start request from the chip's control logic, from any clock domain
vb_en    output    VB generator on
run      output    clock generator running, equal to vb_en
ready    output    held samples are valid
======== ========= ==========================================================

Registers
---------

======== ===== ========================================================================
Register Width Function
======== ===== ========================================================================
en_meta  1     first stage of en's synchroniser
en_sync  1     second stage of en's synchroniser
active   1     drives vb_en and run
count    6     clock cycles since active rose, held once ready is set
ready    1     set when count reaches 47 while active, so it rises 48 cycles after active
======== ===== ========================================================================

Every register is reset by reset_n, and every output is a register output. en passes two synchroniser stages, so vb_en and run rise at the third rising clock edge after en rises, and fall at the third edge after en falls.

Verification
------------

``make logic`` runs two benches in Icarus (scripts/logic_bench.py) and prints the sum of their failures, which the row sequencer_bench holds at zero.

- tb/cutwell_seq_tb.sv checks the outputs after every clock edge and after every change of reset_n against a reference model in the bench. The model counts how many consecutive edges have sampled en high and expects the outputs two edges later. The sequences are en rising and staying high past ready, falling after ready, falling 20 cycles after rising, falling one cycle before ready and as ready rises, rising again after one low cycle, a one-cycle pulse, reset during the count and after ready, and 200 random spells of en from a fixed seed. The bench also checks that run never differs from vb_en and that each rise of ready comes exactly 2400 ns after the rise of vb_en.
- tb/cutwell_seq_reset_tb.sv asserts reset_n with the clock stopped and en unknown, then runs the clock with en unknown, releases reset and drives en from a fixed seed, and asserts reset again while the sequencer is active. It counts a failure for every unknown (x or z) output after reset is first asserted, a quarter period after every clock edge, and for any output that is not low while reset_n is held low.

The planted fault tests/faults/ready_one_cycle_early.patch makes ready rise 47 cycles after vb_en, and the testbench counts 132 failures on it.

The function bench runs the sequencer in ngspice through d_cosim with Icarus (tb/cutwell_seq_cosim.sv packs its ports into one input and one output vector). The deck compiles the RTL into its own run folder before the simulation starts, drives clk from Cutwell's own clock source, releases reset_n at 100 ns and raises en at 110 ns, once both supplies are up. vb_en and run reach Cutwell through dac_bridge outputs with 200 ps edges and 50 ohm, and the 32 held samples that the bench fits are the first 32 after ready rises.

Physical design
---------------

``make flow`` runs flow/run_flow.py, which takes the sequencer through the stock OpenROAD-flow-scripts of $FLOW_HOME (platform ihp-sg13g2) with flow/config.mk and flow/cutwell_seq.sdc, in build/flow, on one thread. The flow times and repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners together, and the constraints derate every delay by 5 % (0.95 early, 1.05 late). It then runs the kit's minimal KLayout DRC deck on the final GDS with the flow's ``make drc``.

The script prints three figures from the flow's own reports:

================= ====================================================================================
Figure            Source
================= ====================================================================================
setup_slack_ns    worst max path in the final report (6_finish.rpt); the worst paths are at the slow corner
hold_slack_ns     worst min path in the final report; the worst paths are at the fast corner
violations        routing DRC errors and antenna nets of detailed routing, unrouted nets, max slew, capacitance and fanout violations, setup and hold violating endpoints, and markers of the kit's DRC deck
================= ====================================================================================

The final report lists the worst path of each path group over both corners, so each slack is never better than its own corner's. The DRC deck also flags the global density and coverage rules of Activ, GatPoly, Metal1 to Metal5 and TopMetal1 and 2 on the 95 um block. These rules apply to a filled chip, so the script lists them and does not count them. A missing or unreadable report fails the bench.

``make lvs`` of the flow fails as installed, so the flow's own LVS is not run.

Results
-------

The figures below come from ``signoff sim signoff/cutwell.toml logic`` and ``signoff sim signoff/cutwell.toml flow``, run once on the RTL and on the routed block.

================= ======= ================ ======== ===============================
Figure            Value   Row              Limit    CPU time of the run
================= ======= ================ ======== ===============================
failures          0       sequencer_bench  0        about 1 s
setup_slack_ns    38.87   flow_setup       >= 0     75 s for the whole flow and DRC
hold_slack_ns     0.10    flow_hold        >= 0
violations        0       flow_violations  0
================= ======= ================ ======== ===============================

The hold slack equals the flow's hold margin (HOLD_SLACK_MARGIN of 0.1 ns), to which the flow repaired the short paths from the synchroniser's two registers at the fast corner with one delay cell each. The routed block holds 51 cells (10 flip-flops) in a 95 um square die.
