# Duty monitor tap threshold

The averager reads the duty at the tap inverter's trip point, not at mid-rail, so a trip point off
mid-rail moves both lane edges the same way in time and changes the high time. A tap of one fin a
side trips 7 to 18 mV under mid-rail over the corners (DC sweep, both temperature ends). At tt 25 C
that read 0.31 % of duty high at 3.0 GHz and 0.46 % at 4.5 GHz, almost all of the 0.5 % that the
averager may take, and the error grew with frequency as a fixed 1 ps would. Three pmos fins against
two nmos fins trip between 4 mV under and 13 mV over mid-rail. The same tt run then read 0.09 % of
duty, and the tap's delay on the lane grew from 0.02 to 0.05 ps.

Figures are from design runs of the duty bench at tt 25 C that were not kept.
