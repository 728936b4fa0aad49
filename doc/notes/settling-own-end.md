# The settling deck's own end

The settling deck used to run for the model's estimate of the lock time and 32 cycles more, and in
the clean-clone CI run of bb7e628 it held its lock flag for about 91 cycles where 64 are needed.
It now decides for itself when to stop. Its `.control` block runs the transient in a bounded loop,
pausing with `stop when time > ...` three quarters of a cycle after each reference edge. At each
pause `meas` takes the last reference and divided edges and the levels of `cp_en` and `lock` at
that reference edge. From the first edge with the pump on it counts the edges with the flag high
and keeps the errors, and it ends one cycle after the flag has been high at 64 edges in a row and
the last 66 errors lie within 5 ps of the mean of the last 16. The bench still takes every figure
from the waveform in Python, and on the shortened record these tests give the same answer.

## Two failures on the way

The first version compared the time of the pause with the check time that it had computed. ngspice
reads the time in `stop when time > $&next` with six digits, so the pause could come a fraction of
a picosecond before the computed time, and the loop took that for the end of the run. A tt run
ended itself that way after 27 cycles (build/runs/loopwork/tt25-timestops, schematic). The check
times now sit on whole picoseconds, which six digits hold exactly below 1 us, and a test checks
that for every check of a 243-cycle run.

We also tried pausing on the reference's own level, twice a cycle, which adds no breakpoints. The
ff -40 C deck then stopped with "Timestep too small" 27 ps after a pause inside the reference
edge, at 24.64 ns, where the same deck without pauses ran 80 ns (build/runs/loopwork/ident_vstops
and ident_vplain). The pauses therefore stay at a quiet time of the cycle.

## Things to know

A pause at a time sets a breakpoint, which adds about three time points. Over 20 cycles of the
ff deck that moved the reference and divided edges by up to 0.11 ps (build/runs/loopwork/ident_plain
against ident_stops).

The first pause of a run prints "doAnalyses: Too many iterations without convergence" in place of
"pause requested", and the run goes on normally, so that line must not be read as an error.

After a run has failed, `resume` starts it again from zero. The loop ends as soon as a pause is
missing, before it would resume, and a test checks that a failed run is not started again.
