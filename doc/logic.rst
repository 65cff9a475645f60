Selector logic
==============

The state selector (``rtl/selector.sv``) decides freewheel, the diode enables and fast-stop mode from CLK and the
two FULL levels. It is synthesised by ``synth/selector.tcl`` to sg13g2_stdcell, runs from VO1 and is simulated as
transistors in the whole-circuit benches. Its rules are those of ``doc/control.rst``. Three views of its own are
kept beside them: a self-checking testbench against a reference model, a reset test of the netlist, and the
kit's stock OpenROAD flow.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 6.78 MHz carrier clock; the rising edge starts the VO2 half and the falling edge the VO1 half
   * - rst_n
     - in
     - asynchronous reset, active low
   * - full1, full2
     - in
     - FULL of the VO1 and VO2 comparators
   * - en_n, en_p
     - out
     - enables of the MN and MP active diodes, low in freewheel and while both outputs are full
   * - fw
     - out
     - S0X request, high in freewheel and at once when both outputs are full
   * - fast
     - out
     - fast-stop mode, high whenever reset is released

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - Clock edge
     - Reset value
     - Function
   * - fw_q_rise, fw_q_fall
     - rising, falling
     - 0, 0
     - freewheel state, read as freewheel when both are equal
   * - ready_q1 to ready_q3
     - rising
     - 0
     - settling after reset; freewheel may be left once ready_q3 is high

Behaviour
---------
While reset is asserted every output is low and the rectifier runs passively. After release the selector is in
freewheel and stays there for the first three rising edges. From the falling edge that follows, freewheel is left
at a rising edge with full2 low or at a falling edge with full1 low, and it is entered again at any edge with both
outputs full. Between edges both outputs full raise fw and drop the enables without waiting for an edge, which is
the selector's part of the stop path.

Views
-----
.. list-table::
   :header-rows: 1

   * - Bench
     - Make target
     - What it runs
   * - logic_bench
     - ``make logic_bench``
     - ``tests/logic/selector_tb.sv`` on the RTL in Icarus Verilog, against a reference model of the behaviour above
   * - logic_reset
     - ``make logic_reset``
     - ``tests/logic/reset_tb.sv`` on ``build/selector/selector.v`` with the kit's cell models in Icarus Verilog
   * - logic_flow
     - ``make logic_flow``
     - ``flow/run.sh``, the stock ORFS flow for ihp-sg13g2 on the same netlist, in ``build/flow``

The testbench runs 40,000 clock halves from the fixed seed 6780. FULL levels change between edges, resets are
asserted and released between edges, and each reset episode lasts 1 to 10 or 20 to 600 halves with FULL high
15, 50 or 85 % of the time. Every output is compared after each edge, each input change and each reset change.
A run fails unless it has left and entered freewheel at both edges, held freewheel during settling at both
edges, seen a stop between edges, and asserted reset in each of the six states (freewheel after 0, 1 and 2
rising edges, settled freewheel, running, and running with both outputs full).

The reset test starts with every input and register unknown, asserts reset while clk, full1 and full2 step
through 0, 1, x and z, then releases it and runs 200 cycles of random FULL levels. Any x or z on an output after
reset is asserted is counted.

The flow places and routes the synthesised netlist in a 140 um square die with a 100 um core, and repairs it at
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries together, which bracket VO1's range. It adds port
buffers, a clock tree and hold delay cells, so its netlist is larger than the one in the whole-circuit benches.
The constraints are in ``flow/constraint.sdc``: the 147.49 ns clock, 20 ns after either edge for FULL and the
reset, 10 ns for the level shifters and drivers, and 5 % early and late derates. FULL and the outputs have no
hold checks, because FULL is not timed to CLK and nothing downstream samples the outputs. With them the hold
repair put delay cells into the path from FULL to fw and the enables, which is part of the stop path.
``flow/slack.tcl`` then times the routed design at both corners with the flow's extraction, and
``flow/figures.py`` adds the detailed-routing, KLayout DRC and antenna counts and the slow-corner delay from FULL
to the outputs (stop_gate_slow_ns).

The KLayout deck of the flow (sg13g2_minimal) also checks global density and fill rules. A macro this small
cannot meet them alone, and they are judged with the chip's fill, so they are printed as drc_density_violations
and left out of violations, as for the drawn core (``doc/layout.rst``).

A planted fault (``tests/faults/selector_short_settling.patch``) reads ready_q2 in place of ready_q3, so
freewheel is held for two rising edges only. logic_bench must fail on it.

Results
-------
.. list-table:: Sign-off runs of ``signoff sim signoff/hawdor.toml BENCH``
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - logic_failures
     - 0
     - 0
   * - logic_checks
     - 1000
     - 322,264
   * - logic_reset (unknowns)
     - 0
     - 0 of 867 samples
   * - logic_violations
     - 0
     - 0 (13 density and fill rules apart)
   * - logic_setup (ns)
     - 0
     - 42.862 at slow
   * - logic_hold (ns)
     - 0
     - 0.348 at fast

The flow's other figures are a hold slack of 1.092 ns at slow, a setup slack of 43.261 ns at fast, and 0.683 ns
from FULL to the outputs at slow. The routed selector has 38 cells, 9 of them delay cells from the hold repair
(0.2 ns margin) on the settling register, the reset and the feedback of fw_q_fall. With the planted fault applied to a copy of the tree, logic_bench reports 1434
failures.
