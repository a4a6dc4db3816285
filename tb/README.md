# isldsm_ctrl testbenches

isldsm_ctrl (rtl/isldsm_ctrl.sv) is the modulator's control logic on the 2.56 MHz clock: the trim
register that drives the amplifiers' code pins, the integrators' reset sequence, and the bitstream
output register. It is checked in Icarus by two testbenches around the real-number model, and
taken through the kit's stock OpenROAD flow by flow/flow.sh.

    tclsh tb/run.tcl         # both testbenches: failures, unknown_outputs
    tclsh tb/test_run.tcl    # tests of run.tcl's reading of the testbenches
    flow/flow.sh             # make flow: route_violations and the slacks at the slow and fast corners

## Behaviour checked

| output | reset value | behaviour |
|---|---|---|
| code_o[4:0] | 16 | takes trim_d at each rising edge with trim_we high, in any state of en |
| int_rst_o | 1 | high while en is low; released at the 52nd rising edge that samples en high, 52 periods (20.3 us) after the edge that launches en, since the start-up row allows the bias 20 us |
| dout_o | 0 | bit_i of the edge before |
| dvalid_o | 0 | high while dout_o holds a decision of the modulator out of reset: from the second edge after the release of int_rst_o, low from the edge where en is sampled low |

rst_n is asserted asynchronously and must be released synchronously to clk, as the SoC's reset
synchroniser does. The modulator's model takes int_rst_o as its reset and code_o as its code, and
its bit goes back into bit_i.

## Testbenches

tb_isldsm_ctrl runs the ideal model (no parameter file) through isldsm_ctrl with a -6 dBFS tone at
bin 53 of 65,536. Its own reference computes every output from the inputs: the register's reset
value and writes, the hold from the start-up row's 20 us at 2.56 MHz (ceil(51.2) = 52 cycles), dvalid_o,
and dout_o from the loop's equations, restarted at each release. Every output is compared half a
period after each of the 4,481 rising edges, and dout_o also against bit_i a cycle earlier. The run
covers a write during reset (ignored), writes with en low, during the hold and on consecutive
cycles, every code once, en dropped for three cycles and for one cycle inside a hold, and a reset
asserted between edges in the middle of the bitstream, after which every output must take its
reset value within 1 ns. Each release is timed from the last edge that sampled rst_n or en low and
must not come before 20 us. It prints `failures` (0 when all hold).

tb_isldsm_ctrl_reset starts with every input unknown, asserts rst_n between edges before the first
one, keeps trim_we, trim_d, en and bit_i unknown for four cycles of reset, then runs the release,
the hold and 200 cycles of the bitstream. Every output bit is sampled 1 ns after rst_n falls, 1 ns
after each rising edge and 1 ns before the next; `unknown_outputs` counts the output bits (of 8)
ever found x or z.

run.tcl compiles each testbench with `iverilog -g2012` (in $SIGNOFF_DIR under signoff, else
build/logic) and exits with status 1 on a compile error, a run that stops or reaches no
`$finish`, or a figure missing, garbled or printed twice. Mismatches are printed (the first 20)
as comment lines.

## Planted fault

tests/faults/ctrl_trim_reset_15.patch sets the trim register's reset value to 15. Applied to a copy
of the project, `tclsh tb/run.tcl` gives failures = 618 against 0 on the clean copy (commit
a8489ec).

## Figures

`signoff sim signoff/isldsm.toml logic` and `... flow` on commit 8a29c9f, with the logic and flow
benches in the configuration; the flow took 105 s on two threads with the machine loaded.

| figure | value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| route_violations | 0 |
| setup_slack_slow_ns | 233.74 |
| hold_slack_slow_ns | 0.371 |
| setup_slack_fast_ns | 234.11 |
| hold_slack_fast_ns | 0.154 |

The setup slacks are those of bit_i's input budget (0.4 of a period); between registers the
worst setup slack is 390.0 ns at the fast corner. The hold slacks are between registers
(at the step register's input, at both corners), after the flow's hold repair
with 0.1 ns of margin.
