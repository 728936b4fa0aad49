# Flow: clock tree leaves over the fanout limit

The SDC sets a fanout limit of 16. With the flow's default sink clustering the clock tree's leaf
buffers drove 17 to 25 flops each, and 21 of them broke the limit at the slow corner
(`build/runs/flow/try1`). The resizer repairs fanout on signal nets only, so all 21 were still there
in the routed block. The flow now sets
`CTS_CLUSTER_SIZE = 16`, and in `build/runs/flow/run1` no pin broke the fanout, slew or capacitance
limit at either corner.

While counting these we also met a tool trap. `sta::max_fanout_violation_count` crashed openroad
with signal 11 inside `sta::CheckFanouts::check` in a plain session with the SDC read. The timing
script therefore counts the violators from `report_check_types -max_fanout -violators`, and does
the same for slew and capacitance, with the worst pin's table beside it to show that the check ran.
