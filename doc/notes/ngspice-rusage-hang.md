# ngspice hangs on `rusage totiter`

The first loop decks never returned, at any length of run. The simulation itself had finished; ngspice 45
spins for ever on `rusage totiter` in the control block that follows `run`. We found it by
cutting the deck down until a 0.1 ns run still hung with only that line changed.

The benches now ask for `rusage all` and read "Total iterations" and "Transient timepoints" from the log.
