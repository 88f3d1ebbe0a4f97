# Retention and lowest clock frequency of stqa_tspc_dff_1 (char/retention.py)

Made by `make lowfreq` (char/retention.py) at commit f8e5f36c5c3b.

Netlist build/pex/stqa_tspc_dff_1.spice; every setting from spec/spec.yaml, section lowfreq. Load 0.001 pF on Q, input slew 0.174 ns, Q counts as lost or not reached 10 % of VDD from its rail, trap integration.

## Clock stopped: how long each state holds Q (hold 100 us after the last input change, maximum step 5 ns)

| corner | CLK | D | Q | Q held for (us) |
|---|---|---|---|---|
| typ | 0 | 0 | 0 | 100 (held to the end of the run) |
| typ | 0 | 0 | 1 | 100 (held to the end of the run) |
| typ | 0 | 1 | 0 | 100 (held to the end of the run) |
| typ | 0 | 1 | 1 | 100 (held to the end of the run) |
| typ | 1 | 0 | 0 | 100 (held to the end of the run) |
| typ | 1 | 0 | 1 | 24.42 |
| typ | 1 | 1 | 0 | 100 (held to the end of the run) |
| typ | 1 | 1 | 1 | 100 (held to the end of the run) |
| slow | 0 | 0 | 0 | 100 (held to the end of the run) |
| slow | 0 | 0 | 1 | 14.27 |
| slow | 0 | 1 | 0 | 100 (held to the end of the run) |
| slow | 0 | 1 | 1 | 14.27 |
| slow | 1 | 0 | 0 | 100 (held to the end of the run) |
| slow | 1 | 0 | 1 | 3.085 |
| slow | 1 | 1 | 0 | 17.4 |
| slow | 1 | 1 | 1 | 100 (held to the end of the run) |

## Clocked, 50 % duty: lowest passing frequency of each case (3 rising edges, Q in its band from 2.0 ns to 0.99 x T after each, maximum step T / 20000; bisection in log f between 1000 and 1e+06 Hz, 10 steps)

| corner | case | D | lowest passing (kHz) | highest failing (kHz) |
|---|---|---|---|---|
| typ | divide_by_2 | Q -> sg13g2_inv_1 -> D, Q toggles at every edge | 22.27 | 22.12 |
| typ | d_eq_q_0 | D = Q = 0 through both phases | 1.007 | none tried (passes down to the search floor) |
| typ | d_eq_q_1 | D = Q = 1 through both phases | 4.265 | 4.236 |
| typ | d_ne_q_high_0 | Q = 0, D = 1 through the high phase | 3.169 | 3.148 |
| typ | d_ne_q_high_1 | Q = 1, D = 0 through the high phase | 22.12 | 21.97 |
| typ | d_ne_q_low | D != Q through the low phase, Q toggles | 4.265 | 4.236 |
| slow | divide_by_2 | Q -> sg13g2_inv_1 -> D, Q toggles at every edge | 191.5 | 190.2 |
| slow | d_eq_q_0 | D = Q = 0 through both phases | 1.007 | none tried (passes down to the search floor) |
| slow | d_eq_q_1 | D = Q = 1 through both phases | 34.99 | 34.75 |
| slow | d_ne_q_high_0 | Q = 0, D = 1 through the high phase | 28.97 | 28.77 |
| slow | d_ne_q_high_1 | Q = 1, D = 0 through the high phase | 175.4 | 174.3 |
| slow | d_ne_q_low | D != Q through the low phase, Q toggles | 34.99 | 34.75 |

typ: CLK low phase holds Q for at least 100 us over its four states (held to the end of the run)
typ: CLK high phase holds Q for at least 24.42 us over its four states
typ: lowest clock frequency (50 % duty) 22.27 kHz, limited by divide_by_2 (Q -> sg13g2_inv_1 -> D, Q toggles at every edge); every case passes there
slow: CLK low phase holds Q for at least 14.27 us over its four states
slow: CLK high phase holds Q for at least 3.085 us over its four states
slow: lowest clock frequency (50 % duty) 191.5 kHz, limited by divide_by_2 (Q -> sg13g2_inv_1 -> D, Q toggles at every edge); every case passes there

# Retention and lowest clock frequency of stqa_tspc_div2_1 (char/retention.py)

Netlist build/pex/stqa_tspc_div2_1.spice; kind div2, the cell dividing by itself (Q toggles at every edge, the cell alone: no D, no kit inverter); every setting from spec/spec.yaml, section lowfreq. Load 0.001 pF on Q, input slew 0.174 ns, Q counts as lost or not reached 10 % of VDD from its rail, trap integration. The start state is not set: each run begins with 1 rising edge(s) not judged.

## Clock stopped: how long each state holds Q (hold 100 us after the last clock edge, maximum step 5 ns; each state reached by 2 or 3 rising edges 4 ns apart, whichever leaves Q at its value)

| corner | CLK | Q | Q held for (us) |
|---|---|---|---|
| typ | 0 | 0 | 100 (held to the end of the run) |
| typ | 0 | 1 | 100 (held to the end of the run) |
| typ | 1 | 0 | 100 (held to the end of the run) |
| typ | 1 | 1 | 100 (held to the end of the run) |
| slow | 0 | 0 | 100 (held to the end of the run) |
| slow | 0 | 1 | 20.06 |
| slow | 1 | 0 | 66.22 |
| slow | 1 | 1 | 100 (held to the end of the run) |

## Clocked, 50 % duty: lowest passing frequency (1 + 3 rising edges, the last 3 judged: Q in its band from 2.0 ns to 0.99 x T after each, on the rail opposite to the judged edge before; maximum step T / 20000; bisection in log f between 1000 and 1e+06 Hz, 10 steps)

| corner | case | input | lowest passing (kHz) | highest failing (kHz) |
|---|---|---|---|---|
| typ | self_divide | Q toggles at every edge, the cell alone: no D, no kit inverter | 4.411 | 4.381 |
| slow | self_divide | Q toggles at every edge, the cell alone: no D, no kit inverter | 52.1 | 51.74 |

typ: stqa_tspc_div2_1: CLK low phase holds Q for at least 100 us over its two states (held to the end of the run)
typ: stqa_tspc_div2_1: CLK high phase holds Q for at least 100 us over its two states (held to the end of the run)
typ: stqa_tspc_div2_1: lowest clock frequency (50 % duty) 4.411 kHz, limited by self_divide (Q toggles at every edge, the cell alone: no D, no kit inverter)
slow: stqa_tspc_div2_1: CLK low phase holds Q for at least 20.06 us over its two states
slow: stqa_tspc_div2_1: CLK high phase holds Q for at least 66.22 us over its two states
slow: stqa_tspc_div2_1: lowest clock frequency (50 % duty) 52.1 kHz, limited by self_divide (Q toggles at every edge, the cell alone: no D, no kit inverter)

# Retention and lowest clock frequency of stqa_div2_1 (char/retention.py)

Netlist build/pex/stqa_div2_1.spice; kind div2_reset, the cell dividing by itself (Q toggles at every edge, the cell alone: no D, no kit inverter, RESET_B held high); every setting from spec/spec.yaml, section lowfreq. Load 0.001 pF on Q, input slew 0.174 ns, Q counts as lost or not reached 10 % of VDD from its rail, trap integration. The start state is not set: each run begins with 1 rising edge(s) not judged.

## Clock stopped: how long each state holds Q (hold 100 us after the last clock edge, maximum step 5 ns; each state reached by 2 or 3 rising edges 4 ns apart, whichever leaves Q at its value)

| corner | CLK | Q | Q held for (us) |
|---|---|---|---|
| typ | 0 | 0 | 100 (held to the end of the run) |
| typ | 0 | 1 | 100 (held to the end of the run) |
| typ | 1 | 0 | 100 (held to the end of the run) |
| typ | 1 | 1 | 100 (held to the end of the run) |
| slow | 0 | 0 | 100 (held to the end of the run) |
| slow | 0 | 1 | 100 (held to the end of the run) |
| slow | 1 | 0 | 100 (held to the end of the run) |
| slow | 1 | 1 | 100 (held to the end of the run) |

## Clocked, 50 % duty: lowest passing frequency (1 + 3 rising edges, the last 3 judged: Q in its band from 2.0 ns to 0.99 x T after each, on the rail opposite to the judged edge before; maximum step T / 20000; the ceiling 1e+06 Hz, then the floor 1000 Hz (the kind is static: it must divide there))

| corner | case | input | lowest passing (kHz) | highest failing (kHz) |
|---|---|---|---|---|
| typ | self_divide | Q toggles at every edge, the cell alone: no D, no kit inverter, RESET_B held high | 1 | none tried (passes down to the search floor) |
| slow | self_divide | Q toggles at every edge, the cell alone: no D, no kit inverter, RESET_B held high | 1 | none tried (passes down to the search floor) |

typ: stqa_div2_1: CLK low phase holds Q for at least 100 us over its two states (held to the end of the run)
typ: stqa_div2_1: CLK high phase holds Q for at least 100 us over its two states (held to the end of the run)
typ: stqa_div2_1: no lowest clock frequency above the search floor: divides at 1 kHz (50 % duty) and holds every clock-stopped state to the end of the run (100 us)
slow: stqa_div2_1: CLK low phase holds Q for at least 100 us over its two states (held to the end of the run)
slow: stqa_div2_1: CLK high phase holds Q for at least 100 us over its two states (held to the end of the run)
slow: stqa_div2_1: no lowest clock frequency above the search floor: divides at 1 kHz (50 % duty) and holds every clock-stopped state to the end of the run (100 us)
