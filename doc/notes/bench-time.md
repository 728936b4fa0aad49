# Bench time line

Every bench that a `[[bench]]` entry of `signoff/gurnard.toml` runs ends its output with a comment
line such as `# bench time: wall 72.0 s, cpu 123.8 s`. The line is printed by `bench/spice.py`,
which every bench imports (the flow bench imports it for this alone), from an `atexit` handler. It
therefore also comes after a traceback or a `sys.exit(1)`, though not when signoff kills a bench at
its time-out.

The wall time counts from the process's start as the kernel records it, so the imports before
`bench/spice.py` are in it. The CPU time is user plus system time of the bench itself and of every
child process that it waited for (`RUSAGE_CHILDREN`). A child's figure includes its own waited
children, so the ngspice runs under a sub-bench of a block fit count as well. Every process in the
benches is started with `subprocess.run`, which waits, and the parallel parts are threads, whose
time is in the bench's own.

signoff quotes the last line of a failed bench as its reason. With the time line last, that reason
would always read "# bench time", so where the output ended on stderr the line repeats the last
stderr line (`; last message on stderr: ...`), with any `=` written as "is".

## Check against the shell's time

Each `signoff sim` below was run under the shell's `time`, whose user and system time covers signoff
itself and everything below it. The bench lines add up to that less about a second of signoff's
own start-up, so no simulation was missed. The start bench's block fit runs the monitor bench as
a sub-bench with its own ngspice run.

| run | bench lines, cpu | shell's time, user + system |
|---|---|---|
| `build/runs/benchtime_bias_tt`, bias at tt, -40 and 125 C | 25.0 + 21.8 = 46.8 s | 48.2 s |
| `build/runs/tests_div_tt`, div at tt, -40 and 125 C | 41.5 + 42.4 = 83.9 s | 84.8 s |
| `build/runs/tests_osc_tt`, osc at tt, -40 and 125 C, two ngspice jobs | 173.3 + 160.2 = 333.5 s | 334.9 s |
| `build/runs/tests_monitor_tt`, monitor at tt, 25, -40 and 125 C | 41.0 + 41.6 + 40.4 = 123.0 s | 124.2 s |
| `build/runs/tests_model_tt125`, model at tt 125 C, two fit workers | 84.8 s | 86.0 s |
| `build/runs/tests_start_tt`, start at tt, fit with sub-benches | 123.8 s | 124.9 s |
