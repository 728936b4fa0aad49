# d_cosim vectors wider than 32 bits

To carry the register block, `gurnard_cosim` first took one 37-bit input vector, the core's 22
bits with the 15 bus bits above them. In a deck of the logic alone (manual band 11, div4 at four
times the reference) the write of 0x11 to CTRL read back as 0x01, the writes of BAND and WINDOW were
lost, and STATUS read the reset state for the rest of the run. The event record showed the core's
state changing half a cycle after a reference edge, on the reference's falling edge, which only a
clock edge can do.

The vlnggen shim sets an input bit with `1 << (msb - index)` on an `int`, so a bit at position 32
or above lands on position `bit - 32` on this machine. Bits 32 to 36 (pwdata 3 to 7) were written
onto clk_ref, rst_n, div4, wc_hi and wc_lo, and a change of pwdata 3 clocked the logic. Neither
ngspice nor Verilator warns.

The bus is now a 15-bit vector of its own beside the 22-bit din. vlnggen takes ports in the order
of Verilator's header, which lists the 16-bit port ahead of the 32-bit one whatever the declaration
order, so the decks list the bus first. `rtl/build_cosim.sh` reads that order from the header and
fails if it is not bus, din, dout. With the split the same deck read every register as the map
gives it (the test `test_bus_reads_through_the_logic`).

A deck that lists a different number of bits than the library takes gets only a warning from
d_cosim ("mismatched XSPICE/co-simulator input counts: 22/37") and then runs with the bits
shifted. `spice.errors` now treats that warning as an error.
