# Duty monitor averager settling

The first averager had two equal 250 kOhm resistors with 5 fF and then 10 fF. Each pole alone is
fast (1.25 and 2.5 ns), but the first resistor also charges the second capacitor, so the slow time
constant is about R1 (C1 + C2) + R2 C2, 6.25 ns at tt and 9 ns at ss with the passives 20 % high.
At ss 125 C every averager was still 0.3 to 0.5 % of duty away from its lane at 60 ns, when the read
starts, and the reading drifted through the sweep. The first resistor is now 125 kOhm into 10 fF and
the second 500 kOhm into 5 fF. The poles are where they were, so the ripple is the same, but the slow
time constant falls to about 4.4 ns at tt, and the same ss 125 C deck settled within 0.25 % of VDD in
32 to 33 ns.

The bench first measured settling against the level that the lane's own duty gives. At ss 125 C the
averager's fixed error (the tap trips about 13 mV over mid-rail there) was 0.2 to 0.3 % of duty, as
large as the band, so the settling time measured the error instead. The bench now takes the
averager's own level over the last slot before the read, fails where that level still moves by half
the band over 10 ns, and reports the fixed error on its own.

Once the read starts, the threshold pulls each averager by up to about 2 mV as it nears the
averager's level, through the comparator's shared tail, and a flip kicks it by about as much again.
Both push toward the decision that the sweep is heading for, and they are part of the reading error.

Figures are from design runs of the duty bench at ss 125 C that were not kept.
