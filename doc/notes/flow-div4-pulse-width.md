# Flow: a second div4 clock stops the clock tree

The TSPC divider's duty is not measured, so the minimum pulse width of div4 must be checked for a
short high phase and for a short low phase. The first SDC put two clocks on the div4 port, one with
40 % high and one with 60 % high, grouped as physically exclusive. The flow's clock tree step stopped
with CTS-0114 ("Clock div4_short_low overlaps a previous clock"), because the tree builder takes one
clock a pin (first attempt, `build/runs/flow/try1`).

The SDC now creates one div4 clock whose high share is 0.4, or `DIV4_HIGH_SHARE` where that is set.
The flow builds and repairs with 40 % high. The flow bench times the routed block twice at each
corner, with 0.4 and 0.6, and takes the worst of the four sessions. The counter uses rising edges
only, so setup and hold do not change with the share and only the pulse width check does. In
`build/runs/flow/run1` the worst pulse width slack was 128 ps at the slow corner against a required
width of about 38 ps for the counter's flops.
