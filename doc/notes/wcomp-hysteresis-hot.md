# Window comparator: hysteresis shrinks at 125 C

The comparator bench at the crossings (build/runs/crossings/wcomp_*, schematic) shows the high
comparator's hysteresis at 3.3 to 4.8 mV at 125 C, against about 10 mV in the plan, and both
comparators tripping 14 to 21 mV inside the window. The plain ss and ff corners at 125 C show the
same, so it is the temperature and not the crossing. At -40 C it is 6.6 to 9.9 mV.

The model fits the comparator's trip points and hysteresis from this bench at each corner, so the
loop's band moves already see the smaller hysteresis. Nothing in the loop bench or the drift ramp
has shown band hunting from it. It stays open, since a comparator that trips inside the window
narrows the usable fine range by the same 14 to 21 mV at each edge.
