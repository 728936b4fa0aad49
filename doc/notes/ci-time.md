# CI time

The clean-clone CI run of bb7e628 took 98 minutes, against the 60 we hold CI to and the 120 after
which a run is stopped. Three things made it long. Signoff started the loop bench only once the
rows before it were under way, about 22 minutes in. The block fits of the model, start, drift and
loop benches ran their oscillator decks at 1 ps and the whole monitor bench. At ff -40 C the
settling run stopped with "Timestep too small" after 89 cycles and ran again from the start at
2 ps, which put the ff loop at 65 minutes.

## What we changed

- The locked rows now start the loop, drift, budget and oscillator benches first.
- The oscillator's tuning decks take 2 ps (note "Oscillator tuning runs at 2 ps"). 2.5 ps stopped
  every band at ff -40 C and moved the fastest bands at tt by 0.12 %.
- The block fits read the monitor from every third skew with no hold (note "Short monitor sweep for
  the block fits"), and the band search runs bands 0 and 15 only up to the park voltage.
- The settling deck ends itself once its figures are decided, about 145 cycles where the model's
  estimate plus a margin gave about 175 (note "The settling deck's own end"). Its extra time points
  around each reference edge took the ff -40 C run through at 2.5 ps (note "Settling run stop at
  ff -40 C").
- Every bench but the loop runs under `nice -n 10`. The loop's six long ngspice runs then keep
  their cores, and the other benches take what is left, with time-outs that allow for the wait.

## Result

The clean-clone CI run of 79272ec took 2605 s (43 minutes) with the budget and phases benches
added: 2237 s of specification check, 238 s of planted faults and about 2 minutes of set-up and
tests. The loop benches ended at 26 to 30 minutes, and no run fell back to 2 ps. The README's
run-time section has each run's wall time.

## What is left

The loop bench is still the longest path: its step run (46 cycles of the whole deck, 1126 to
1647 s) and its settling run (1393 to 1454 s) take about the same time, so shortening only one of
them gains little. Summed from the runs' own times, the whole check is about 5.5 CPU-hours
(estimate), of which the loop is about half and the budget bench's ISF transients about 40
minutes. A machine with two cores would need well over the 120 minutes that CI allows, and the
OpenROAD flow and the doubled wire loads are still to come, so the next savings should come from
the loop's two decks and the ISF transients.
