# Bus sources on the reference's corners

The settling deck's bus pins change on the reference's falling edge, so that their PWL corners fall
on corners that the reference source already has. The first version wrote the corner times with
seven digits and took the bench's unrounded reference delay, while the reference source's line
rounds its delay to six digits. Late in the run the two sets of corners then sat a few femtoseconds
apart, too far for ngspice to merge them, so it kept both and took an extra step at each. The short
tt run of the loop bench (build/runs/tt25, 120 cycles, schematic) was made with that version.

`bus_sources` now rounds the delay as `reference_lines` writes it and gives the corners with 13
digits. The test `test_bus_sources_add_no_time_points` runs the reference alone and with the bus
sources for 40 cycles and requires the same time points. With the old formatting it failed at a
reference delay of 0.58316437 ns (65340 time points against 64488, 1.3 % more) and passed at 0.6 ns,
where the rounding happens to agree.
