# Oscillator bench: fewer control points, and the start-up segment

The oscillator bench stepped vctl over seven points in every band (the fine path's ends and five
points across the window), 8.1 ns of transient a band at 1 ps. Its rows need only the window's ends
and centre, so the middle bands now take the fine path's bottom, the window's ends and its centre,
and bands 0 and 15 keep all seven points. That cuts a corner's run from about 750 s to about 240 s
(tt -40 C, build/runs/s7/osc_tt-40, schematic).

A first try measured the window's bottom in the first segment. That segment also carries the
ring's start-up, and it read 1.0 to 1.4 % above the same point measured after a segment at the fine
path's bottom (bands 1 to 14, tt -40 C, against the clean-clone CI run of a3f84df), while the
centre and the top agreed to 0.05 %. The first segment is therefore always the fine path's bottom,
which is not used in a row. The model's fit had the same fault with its five points and now starts
at the fine path's bottom too. The divider bench measures band 15 at the window's top and then at
the pump's top (6.5211 against 6.5205 GHz at tt 125 C before, build/runs/s7/div_tt125).
